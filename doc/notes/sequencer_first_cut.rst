Sequencer first cut
===================

Icarus rejected a conditional expression between two enumeration values, so the next-state choice
is an if/else in an always_comb block.

With WIN_LOG2 = 6, READ was unknown because a part-select of the 7-bit window count ran out of
range. The count is now widened by a sized cast.

In co-simulation a BIT edge that fell in the same time step as its CLK edge could be sampled by
that edge. The clock's bridge delay is 0.1 ns and the other inputs' 2 ns, so the sequencer always
sees the bit registered at the previous edge.

A reading window cannot start on the frame right after the previous one, because MRST must be high
in the cycle before a window and that cycle is the last counted cycle of the previous window.
Reading windows therefore repeat every 2^WIN_LOG2 + 16 cycles.
