Modulator offset
================

The first mod_offset run at tt, without mismatch, counted 128 ones of 256, but the first
integrator's differential output moved 34.3 mV over the window, 31.7 uV at the sense input against
the 5 uV of the project row. The count alone cannot resolve that (one count is 563 uV at the sense
input), so the row's figure now adds the integrator's residue to the count.

Development decks with ideal phases found the cause. The whole change of y1 came at the chop
edges, where the integrator lost about 11.6 % of its state each time, in the same direction at both
edges. Both choppers of the first OTA switched on the rising edge of P1. The OTA's input pair holds
about 0.44 pF of gate charge on each summing node, and the input chopper hands that charge from one
summing node to the other. That is harmless while the two nodes are equal, but at the rising edge
of P1 the output chopper reverses the OTA outputs and P1D connects Cs2 to y1, and both kicks reach
the summing nodes through Cint1 and push them apart by about 0.4 of y1. With the input chopper on
ideal switches the loss was 15.4 %, close to the 17.5 % that the gate charge predicts, which rules
out the transmission gates' own injection (0.2 to 0.4 fC an edge).

The input chopper now turns on the falling edge of P2, through its own pair of brs_dff, while the
summing nodes sit at virtual ground and are cut off from Cs1 and Cdac1, and the output chopper
still turns on P1, about 2 ns later. On the same ideal-phase decks y1 then moved 0.14 mV over 256
cycles at tt and 0.32 mV at ff (0.13 and 0.29 uV at the sense input), and 1.45 mV over 112 cycles
at ss. The input swap must finish inside the gap from P2 to P1, which brs_clkgen keeps at 2.0 ns
at ff_hot, and the ideal-phase runs left about 0.5 ns of it at ff.

With brs_clkgen's own phases the mod_offset bench at tt, without mismatch, now counts 128 ones of
256 and the first integrator moves 5.2 mV over the window, 4.80 uV at the sense input against the
row's 5 uV (`signoff sim benches/long.toml mod_offset --corner tt --samples 0`). The row asks for 8
samples at every corner, which have not been run.

Window length
-------------

The deck now counts over a whole number of chop periods set by n_periods, with the same sequence
of hold, guard and MRST as the whole IP, and prints a figure only when the first half of the
window gives it within 0.5 uV. With the present brs_clkgen at tt and mismatch samples 1 and 2
(`signoff sim benches/long.toml mod_offset --corner tt --samples 2 --at n_periods=N`, run before the
bench moved to the sign-off configuration):

==========  ==========================  ==========================
n_periods   Sample 1                    Sample 2
==========  ==========================  ==========================
2           0.63 uV, half moves 0.27    3.39 uV, half moves 2.63
16          6.28 uV, half moves 3.06    1.48 uV, half moves 0.26
==========  ==========================  ==========================

Each count was exactly half, so every figure comes from the change of the first integrator, which
moved 0.09 and -0.46 mV over two periods and -6.80 and 1.60 mV over sixteen. The figure does not
settle within 0.5 uV at either length, and over sixteen periods sample 1 misses the row. CI runs
two periods, which a 16-period window at 24 runs would multiply to about 470 CPU-minutes. In the
clean-clone CI run of 1833a2e at tt (schematic), samples 4, 6, 7 and 8 gave 28.4, 40.8, 14.9
and 26.1 uV, sample 1 gave 0.63 uV, and samples 2, 3 and 5 printed no figure. The row misses by a
wide margin with mismatch, and the drift of the first integrator is not explained yet.
