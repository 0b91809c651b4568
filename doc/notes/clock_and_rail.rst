Clock generator and rail cells
==============================

An internal net of the clock generator named run shorted the RUN port, because ngspice ignores
case in node names. The net is now go, and the netlists are checked for names that differ only
in case.

The first clock generator held about 1340 transistors and 68 delay cells and took over three
minutes for 14.5 us. It was rebuilt with 13 flip-flops and starved-inverter delay stages loaded
by 32 fF MIM capacitors. One delay stage first had an inverter too many, which scrambled the phase
and handover clocks.

With time steps of 1 ns or more, ngspice let the kit flip-flops change state away from their clock
edges. The clkgen bench limits the step to 0.5 ns, and every deck that contains brs_clkgen needs
the same limit.

The rail-switch controls first came from combinational logic on the pair and chop state, which
glitched when both changed on one edge (0.49 ns with both switches off at ss_cold). Next-state
flip-flops on the same clock still glitched at ff_hot (0.28 ns). The four conditions are now
registered on a clock 1.5 ns after the state, and the break-before-make gap is 1.78 ns or more.

Logic-level measures returned inf at ff_hot, so the bench measures the voltage margin below the
threshold instead.

The first rail detector used a W = 4 um, L = 1 um input pair, and its trips spread with a sigma of
43 mV. A W = 12 um, L = 2 um pair with a longer mirror brought the sigma to about 17 mV, and the
trips stay within 1.72 to 2.47 V over every corner and 8 samples (`signoff run`, schematic).

xschem wraps lines over 130 characters, and the netlist rule uncommented only the first line of a
subcircuit header, so ports on the continuation line were lost. The rule now uncomments the
continuation lines too.
