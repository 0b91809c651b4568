Clock generator and rail cells
==============================

An internal net of the clock generator named run shorted the RUN port, because ngspice ignores
case in node names. The net was renamed go. The same fault came back in the timing-only clock
generator (doc/notes/clock_generator.rst), and the netlist rule (tcl/subckt.tcl) now fails on any
two names in a cell that differ only in case.

The first clock generator held about 1340 transistors and 68 delay cells and took over three
minutes for 14.5 us. It was rebuilt with 13 flip-flops and starved-inverter delay stages loaded
by 32 fF MIM capacitors. One delay stage first had an inverter too many, which scrambled the phase
and handover clocks.

With time steps of 1 ns or more, ngspice let the kit flip-flops change state away from their clock
edges, and at 0.5 ns a longer deck still skipped counts of the chop counter. The kit's standard-cell
netlists give their transistors no junction areas, so the latch nodes inside a flip-flop hold only a
few femtofarads. At a time step of a nanosecond the capacitance no longer holds such a node near its
last value, and Newton's iteration can settle a closed latch in its other stable state. In one run
the master latch of a counter bit flipped while its clock was static. Tightening trtol or chgtol,
Gear integration and a copy of the flip-flop with junction areas did not cure it.

brs_dff replaces every kit flip-flop in brs_clkgen and brs_modulator. It is a master-slave
flip-flop with transmission gates, a weak keeper of L = 4 um on each latch node, and 32 fF of MIM
capacitance on the master and slave nodes, so that no keeper can move a node within one time step.
With it the clock generator counts correctly with free time steps, and its bench takes about 35 s
for 10.5 us at tt instead of 130 s (development runs of the clkgen deck with a 10 ns print step).

The rail-switch controls first came from combinational logic on the pair and chop state, which
glitched when both changed on one edge (0.49 ns with both switches off at ss_cold). Next-state
flip-flops on the same clock still glitched at ff_hot (0.28 ns). The four conditions are now
registered on a clock 1.5 ns after the state, and the break-before-make gap is 1.78 ns or more.

That clock did not come 1.5 ns after the state. It was taken from the phase generator, and it rose
together with the state clock, while brs_dff takes longer from clock to output than the two paths
differed. The four flip-flops therefore sampled a decode of a state that was still changing: the
decode for pair A settled in time and the one for pair B did not, so pair B's rail plates never
left SNS_P and every B cycle sampled nothing. The front end passed 0.33 of the sense voltage to the
buffer inputs and 3.30 to its output (sampler deck at tt), the cause of the bitstream mean near
0.52 at 20 mV in the first startup run. The four conditions are now decoded from the next state,
the inputs of the state flip-flops, and registered on the state's own clock, so they change with
the state and cannot race it. The sampler deck at tt now gives 0.861 of the sense voltage at the
buffer inputs and 8.73 at its output (`signoff sim benches/long.toml sampler --corner tt`).

The paragraphs above describe the clock generator that kept the cycle state in its own
flip-flops. That state now lives in brs_seq, and brs_clkgen latches it inside a handover window in
which every select, reset and rail plate is held off, so the races above between the state and
the rail decode cannot occur (doc/notes/clock_generator.rst). The plate check below still holds.

The clkgen bench now checks the plates themselves: in phi1 the selected pair must have one rail
plate on SNS_N, A or B positive while CHOP is high and negative while it is low, and the pair in
reset both on SNS_P. It integrates the time any of the four plates is in the wrong state, and also
prints how long the check covered, so that a check that sees no selected pair cannot pass. At tt,
ss_cold and ff_hot the error is 0 over 3.8 to 3.9 us of phi1, and the break-before-make gap is
1.86 ns or more (`signoff sim` of the clkgen bench at each corner). A planted fault,
tests/faults/clkgen_chop_swapped.patch, inverts the CHOP decode of the plates, so the sampler
chops against the demodulator; the plate error then reads 15487 ns at tt in the timing-only clock
generator (15564 ns in the one before).

Logic-level measures returned inf at ff_hot, so the bench measures the voltage margin below the
threshold instead.

The first rail detector used a W = 4 um, L = 1 um input pair, and its trips spread with a sigma of
43 mV. A W = 12 um, L = 2 um pair with a longer mirror brought the sigma to about 17 mV, and the
trips stay within 1.72 to 2.47 V over every corner and 8 samples (`signoff run`, schematic).

xschem wraps lines over 130 characters, and the netlist rule uncommented only the first line of a
subcircuit header, so ports on the continuation line were lost. The rule now uncomments the
continuation lines too.

The rail detector's two 0.3 uA sources were each three pfet_01v8 of L = 20 um in series, with
their gates on VSS. In a 24 us run of the startup deck at tt with the rail first, the two inner
nodes of each stack floated while VDD ramped from 0 to 1.8 V, and the simulator carried them to
-4.1 V and +2.1 V, 5.13 V from drain to body of the middle device (the startup stress figure). No
device path explains such a swing, but nothing held those nodes either. The same happened with the
cell alone on a development deck, with the rail up at 11 us and VDD ramping from 13 to 23 us
(-4.04 V on the inner node). Each source is now one device of L = 20 um, so no node of the detector
floats, and the cell draws 1.58 uA from VDD with the rail good (railok bench at tt); on the same deck every node stays within -0.002 and 1.8 V. The trips hold at
2.20 to 2.23 V rising and 1.94 to 1.96 V falling at tt over 8 samples, and 1.74 to 2.45 V over every
corner (`signoff sim signoff/bafrailsense.toml railok`).
