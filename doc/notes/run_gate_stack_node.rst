Stack node of the run gate in brs_clkgen
========================================

run_ln holds phi1 off while both state latches hold zero, which is the held state. It was a static
NOR of qa and qb, with M78 (gate qa) on VDD and M79 (gate qb) below it, and the node between the
two PMOS was run_ln_p1. The startup bench at tt with the rail first gave 3.73 V from drain to source
of M78 for at least 1 ns and a peak of 3.87 V from drain to gate at 36.27 us.

Cause
-----

A copy of the startup deck at tt with the rail first, run by hand to 40 us with the bench's settings
of the time (trapezoidal integration, `xtrtol=7`), shows the event. At 36.270 us the latches turn from pair A to pair B, so
qb falls and qa rises 1.4 ns later. M78 turns off, M79 stays on and M80 pulls run_ln down, so
run_ln_p1 follows run_ln through M79 until M79 cuts off near its threshold. ngspice took this edge
in steps of 0.83 ns, and in the step where M79 cut off the node went from 0.93 V to -1.92 V. It
was still at -1.51 V 50 ns later, because only the leakage of the two off PMOS reaches it.

Nothing in the circuit drives the node below ground. qa rising couples it upwards, and M79 cannot
pull it further than about one threshold above run_ln. The same copy run to 38.5 us through the same
event (one microsecond later, since the sequence started later in these runs) gave the expected
waveform with either change in the table. The node then leaked towards 0.45 V and stayed within
0.30 to 1.94 V from 30 to 38.5 us, the part these runs saved.

=======================================  =====================  =================================  ====================
Integration                              Steps across the edge  Lowest in the 2 ns after qa rises  50 ns after qa rises
=======================================  =====================  =================================  ====================
trapezoidal, trtol 7 (as the bench was)  0.83 ns                -1.95 V                            -1.51 V
trapezoidal, trtol 1 (`xtrtol` not set)  0.01 to 0.13 ns        0.64 V                             0.46 V
gear                                     0.03 to 0.19 ns        0.62 V                             0.45 V
=======================================  =====================  =================================  ====================

The excursion is therefore the simulator's. The node has junction areas, but it holds only the
junctions and overlaps of two small devices, and once both are off nothing corrects an integration
error there.

Fix
---

run_ln is now a multiplexer on the latch outputs and has no internal node. M80 (gate qa) pulls
run_ln low while latch A holds one, and a transmission gate (M78, PMOS on qa, and M79, NMOS on qan)
passes qbn to run_ln while latch A holds zero. The function is the NOR of qa and qb as before, and
the cell has 155 transistors, one fewer. qan moves one inverter delay before qa, so the gate and
M80 can overlap only for that delay as qa falls.

The clkgen bench holds every row with the change at every corner with both state delays (`signoff
sim signoff/bafrailsense.toml clkgen -j 2`, schematic), and the clock generator note gives its
figures.

Startup with the fix
--------------------

run_ln no longer appears among the stressed devices of the startup bench. The stress that remains
sits on the stack nodes of other gates and is described in doc/notes/whole_ip_benches.rst.
