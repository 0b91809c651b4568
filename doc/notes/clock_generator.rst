Clock generator
===============

The cycle state is logic in brs_seq: the 16-cycle chop count, FRAME, the alternating pair, the chop
phase and the two reset-only cycles after RUN. On each rising CLK edge brs_seq sets up three lines
for the cycle that starts at the next handover, half a cycle later. brs_clkgen is timing only. It
takes the three lines in latches inside its handover window at the start of phi2, decodes the
selects, resets and rail plates from them, and places every edge from its own phase chain. It
keeps no counter, so no state in it can race the logic, and the lines have the whole of phi1 to
settle whatever their delay from the synthesised gates.

State lines
-----------

=========  =========  =========================================================================
NEXT_RSTA  NEXT_RSTB  Cycle
=========  =========  =========================================================================
0          0          held: phases static, no select or reset, every rail plate on SNS_P
1          1          reset only: both pairs reset, after RUN and before the first active phase
0          1          pair A selected, pair B in reset
1          0          pair B selected, pair A in reset
=========  =========  =========================================================================

NEXT_CHOP is the chop phase of the cycle. The selected pair puts its AP plate on SNS_N while CHOP is
high and its AN plate while it is low. brs_seq always passes through a reset-only cycle when it
leaves the held state, and it clears all three lines as soon as RAIL_OK falls or RST_N is low.
FRAME is now an output of brs_seq, high in the first cycle of each chop period, and it rises with
the state lines at the rising CLK edge, half a cycle before the handover it marks.

Edge placement
--------------

phi1 and phi2 come from two gates cross-coupled through two starved inverters each, loaded with
MIM capacitors. P1D and P2D are the first delayed copies, and each phase waits for the other's
second copy, which gives the non-overlap. The phi1 chain is gated with P1, so it stands still while
the generator is held. The phi2 chain runs freely, because it times the handover window, which
must also take the held state.

========================================================  ===============================================
Edge                                                      Placed by
========================================================  ===============================================
P1 falls, bottom plate opens                              CLK falling
P1D falls                                                 starved stage after P1
P2 rises, selects and resets open                         second starved stage, after P1D
latches open, every rail plate released                   third starved stage, after P2 (the reset guard)
latches close, new rail plates, selects and resets close  fourth starved stage (break before make)
P2 falls                                                  CLK rising
P2D falls                                                 third starved stage, fast side
P1 rises                                                  fourth starved stage, after P2D
========================================================  ===============================================

The rail plates are released only after a cycle that ran phi1, taken from a slow node that P1
discharges and one PMOS of L = 8 um recharges well after the window has closed. In the held state
nothing moves. P2 and P2D
are gated by the state lines directly, since these are static through phi2; a latched copy would
change inside the window and cut a short P2 pulse when the generator stops. Each latch's storage node
carries a 4 um by 4 um MIM capacitor, and the two pair latches have a 2 um by 2 um one from their
inverted output to VDD, so they come up holding zero as VDD ramps.

run_ln, which holds phi1 off in the held state, is a multiplexer on the pair latches rather than a
NOR, so that it has no stack node (doc/notes/run_gate_stack_node.rst).

The cell has 155 transistors and 10 MIM capacitors, all drawn with junction areas. Every gate is
minimum width except the phase drivers (200 fF each) and the CHOP drivers (150 fF), which are sized
for edges of about 1 ns.

Figures of the clkgen bench (`signoff sim signoff/bafrailsense.toml clkgen --corner X --at
state_ns=0.3,3`, schematic), with the state lines crossing mid-supply 0.3 ns or 3 ns after CLK.
The timing figures come from the deck's run at 0.5 ns steps.

==========================================  ===============  ===============  ===============  =========
Figure                                      tt               ss_cold          ff_hot           Row
==========================================  ===============  ===============  ===============  =========
phi1 to phi2 non-overlap                    5.12 ns          10.67 ns         2.95 ns          1 ns
phi2 to phi1 non-overlap                    3.51 ns          5.88 ns          2.47 ns          1 ns
rail break before make                      5.82 ns          11.51 ns         3.72 ns          1 ns
reset opening to first rail control moving  10.39 ns         22.02 ns         6.51 ns          3 ns
plate error over phi1                       0 ns in 3.86 us  0 ns in 3.79 us  0 ns in 3.89 us  0.1 ns
CHOP edges, four expected                   4                4                4                exactly 4
time points per cycle, 20 ns step limit     122 to 124       120 to 128       121 to 127
==========================================  ===============  ===============  ===============  =========

Both state delays give the same figures to within 0.1 ns.

Cost
----

On its own bench the cell costs 5.0 s for 10.5 us at tt with the 20 ns step limit (2502 accepted
and 672 rejected time points, ngspice rusage, hand run of the deck in the run folder of
`signoff sim signoff/bafrailsense.toml clkgen --corner tt --at state_ns=0.3`); the whole deck,
with its 0.5 ns run and measures, takes 37 s.

In the whole IP the rest of the circuit now sets the cost. Truncated copies of the chain deck at
tt, powered up from 0 V with uic and KLU, run to 26 us and 36 us (development runs, two or three
other runs on the machine), gave in the steady state between them 17.3 s of one core per simulated
microsecond and 480 accepted and 190 rejected time points a cycle. About 160 of those fall within
10 ns of the rising CLK edge, where the comparator decides, and about 240 from 0 to 30 ns after
the falling edge, where the handover makes the plates and the buffer settle. Because d_cosim is
an XSPICE device, ngspice lowers trtol from 7 to 1 for the whole circuit. With `set xtrtol=7` the
same pair of runs gave 14.1 s per microsecond and 161 accepted and 55 rejected time points a
cycle; whether the chain's figures hold with it has not been run.

Failures met
------------

An internal net named p2 and another named p2d shorted the P2 and P2D ports, because ngspice ignores
case in node names. The nets are now p2free and p2del, and the netlist rule fails on any two names in a cell that
differ only in case.

The first latches had no load on their storage nodes. At ss_cold the simulator crossed the closing
edge of the latch enable in a single 3 ns step and settled both pair latches in their other state,
so both pairs reset and phi1 ran during the hold. The capacitor on each storage node cured it, as
it did for brs_dff.

With a symmetric latch, both pair latches powered up at 0.88 V, halfway between their states,
until the first window. The small capacitor to VDD now decides the power-up state.

The delay nodes first fed both a delay stage and an output gate. The non-overlap then depended on
the two gates' thresholds on a slow ramp and came out at 0.2 to 0.4 ns. Each delay stage now takes
the restored output of the stage before it.

The rail plates were first released in every window, including the held ones, so every plate
switch opened for a few ns each cycle during the hold. They are now released only after a cycle
that ran phi1. A first version of that slow node used a single PMOS of L = 20 um. At ss_cold
its model has a negative channel-length modulation parameter, which ngspice reports only with its
model check on, and the sign-off runs switch the check off. Two PMOS of L = 10 um in series came
next. In the whole IP the node between them swung to -20.7 V at every falling CLK edge (a chain
deck at tt saved from 26 to 28 us) and to 25 V in the startup runs at tt, where the stress pass
named the upper device (18.2 V from drain to source lasting over 1 ns), while the slow node itself
recharged only to 0.92 V within phi2. No device path drives such a swing; the long-channel charge
model at that small internal node does. The node was also where the whole IP spent most of its
shortest time steps. It is now a single PMOS of L = 8 um, with no internal node, and the clkgen rows
hold at every corner with both state delays (the hold leak at ss_cold fell from 76 mV to 40 mV).
