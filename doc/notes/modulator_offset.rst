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
wide margin with mismatch. The two sections below give the cause of both.

Mismatch
--------

With mismatch the figure was set by the first integrator's top-plate switches, xst1 (P1, top plate
to VCM) and xsg1 (P2, top plate to the summing node). Both are brs_sw_cs, whose PMOS (W = 24 um,
L = 0.35 um, about 70 fF of gate) has a threshold spread of 3.8 mV (1 sigma) in the kit. The
channel charge that each switch leaves on the top plates then differs between the two sides by
about 0.19 fC (1 sigma), and the NMOS adds little. The top plates sat outside every chopper, so
this charge entered Cint1 with the same sign in every cycle. Two switches give about 0.27 fC a
cycle, which is 0.30 mV at the modulator input and 33 uV at the sense input (1 sigma), as large
as the samples that missed.

A copy of the deck for sample 6 (seed 6) was run twice at tt with n_periods = 2, once unchanged and
once with the threshold draws of the four top-plate switches multiplied by zero, so that every
other device kept its own draw. The unchanged copy gave 40.82 uV, as in CI, and the copy without
that mismatch gave 2.95 uV. The bottom-plate switches, the DAC switches and the capacitors need no
such run, because their charge is either set by a driven node at the end of each phase or cancels
between the two sides.

The attempts below were run at tt with the deck as it stands, `signoff sim
signoff/bafrailsense.toml mod_offset --corner tt --samples 8 -j 2` (schematic), unless stated.
A figure in parentheses was not printed by the deck because its first period alone differed by
more than 0.5 uV. It is computed as the deck computes it from the printed count and dy1_mv, and the
difference is given beside it.

Attempt 1, chopped sampling branches. The sampling and DAC branches of the first integrator were
placed between choppers of their own (brs_chop): one at the input ahead of the sampling switches, one
between brs_dac and the bottom plates of Cdac1, and one between the transfer switches (xsg1) and the
summing nodes. The first two turn with the output chopper on the rise of P1, while the DAC is off
and before P1D closes the sampling switches. The one on the summing nodes turns on the fall of P1,
by a flip-flop pair that retimes the output chopper's state, when the summing nodes have settled
and the transfer switches are open. Every charge that the top-plate switches leave then enters
Cint1 with the sign of CHOP, and so do the mismatch of Cs1 and Cdac1 with any common-mode error and
an asymmetry of the references about VCM. The loop's capacitors and phases are unchanged.

=========  ==============================================  ==============================
Sample     Figure                                          Run
=========  ==============================================  ==============================
1          (2.10 uV, first period differs by 0.98 uV)      sign-off run, stopped
2          (3.33 uV, 2.90 uV)                              sign-off run, stopped
3          7.75 uV, first period within 0.49 uV            sign-off run, stopped
6          2.43 uV, first period within 0.39 uV            copy of the deck, seed 6
4,5,7,8    not run
=========  ==============================================  ==============================

The sign-off run was stopped after three samples to free its two runs for the copies with
waveforms described under Settling. Sample 3 comes from a rerun whose deck also carried the first
trial of Settling, and is the figure it printed beside the trial, computed as the deck computes it.
Sample 3 misses. The remainder was first put down to the charge of the two choppers on the summing
nodes. When a brs_chop there turns, part of the channel charge of the devices that open is left on
the node that then changes sides (the OTA's gates behind the input chopper, the transfer switches'
node behind the new one). That part is not chopped, and with the input chopper's gates holding
0.44 pF against Cint1's 1.94 pF it is about a fifth of the channel charge. By hand, the threshold spread of brs_chop (W = 24 and 48 um) gives about 2 uV at the
sense input (1 sigma) from the input chopper alone.

Attempt 2, small choppers on the summing nodes. Both choppers on the summing nodes became
brs_chop_sum, a copy of brs_chop with a sixth of its widths (NMOS 4 um, PMOS 8 um), which cuts
their channel charge and its spread by six. They carry only the transfer current into the
virtual ground and the OTA's gate charge, so their resistance adds a few nanoseconds to a
235 ns phase.

=========  ==============================================  ==============================
Sample     Figure                                          Run
=========  ==============================================  ==============================
1          (2.57 uV, first period differs by 1.49 uV)      sign-off run, stopped
2          (6.02 uV, 2.58 uV)                              sign-off run, stopped
3          8.50 uV, first period within 0.32 uV            sign-off run, stopped
=========  ==============================================  ==============================

The run was stopped after three samples, since sample 3 missed by as much as before and the
figure settled no better. The choppers' channel charge was therefore not what remained.

Attempt 3, choppers of the first OTA turned at the end of phi1. The OTA's input chopper and the
chopper on the summing nodes turned on the fall of P1, by a flip-flop pair that retimes the
state taken on the rise of P1, and the output chopper on the fall of P1D, a few ns later and
before P2 rises. The OTA has then had all of phi1 to settle from the transfer before it is turned
around, and the summing nodes sit at virtual ground when the gate charge changes sides. The output
swap comes after the second integrator has sampled y1, since its top plates open with P1.

=========  ==============================================  ==============================
Sample     Figure                                          Run
=========  ==============================================  ==============================
1          0.47 uV, first period within 0.01 uV            sign-off run
2          0.87 uV, first period within 0.09 uV            sign-off run
3          2.95 uV, first period within 0.45 uV            sign-off run
4          0.41 uV, first period within 0.24 uV            sign-off run
5          4.06 uV, first period within 0.004 uV           sign-off run
6          (2.67 uV, first period differs by 1.34 uV)      sign-off run
7          (0.29 uV, first period differs by 0.69 uV)      sign-off run
8          (11.09 uV, first period differs by 2.91 uV)     sign-off run
=========  ==============================================  ==============================

Five samples of attempt 3 settle and meet the row at 0.41 to 4.06 uV, and sample 2, which moved by
2.58 uV between the periods with attempt 2, moves by 0.09 uV. Samples 6, 7 and 8 still move by
1.34, 0.69 and 2.91 uV between one period and two, and sample 8 would read 11.1 uV, so the row is
not met at tt. Those samples have not been examined.

At the other corners only sample 1 has run (`signoff sim signoff/bafrailsense.toml mod_offset
--corner X --samples 2 -j 1`, stopped after the first sample). At ss_cold it gave 1.25 uV, its
first period within 0.34 uV. At ff_hot it printed no figure: the count was exactly half, y1 moved
by -3.59 mV (26.5 uV at the sense input), and the first period differed by 36.7 uV. At ff_hot the
gap from P1 to P2 is 2.46 ns, and the output chopper, which turns a flip-flop and a buffer after
the fall of P1D, may then turn after P2 has connected the top plates. That timing has not been
checked.

None of the three attempts is in brs_modulator. Attempt 3 fails at ff_hot as it stands, and the
whole-IP decks (chain, chain_high, idle and startup) were not run with any of them, so their swing
at 60 mV and their mean error are unknown. brs_modulator keeps the output chopper of the first
OTA on the rise of P1, now inside the OTA (Integrator swing at 60 mV), and the row stays open after
three recorded attempts. The cause found above stands: the top-plate switches' threshold spread,
outside every chopper. A fix must chop that charge and turn the first OTA's choppers where it has
settled, with its chop timing checked at ff_hot.

Settling of the figure
----------------------

Copies of the deck for samples 2 and 6 with attempt 1, saving the summing nodes, both integrators,
the phases and the chopper controls, were read cycle by cycle. The first integrator had settled
when the deck reads it, 200 ns into P1: y1 and the summing nodes changed by less than 0.01 mV
over the last 40 ns of the phase. The charge on Cint1 (y1 less the summing node) changed by the
same amount in every cycle of the same chop state and bit, within 0.05 mV of y1, except in the
cycles on either side of a chop edge and in the first cycle after MRST. There it differed by 0.3 to
0.6 mV of y1, by an amount that depends on the bits of those cycles. In sample 2 the bits were 0110
in the first half of the first period, with zeros on both edges, and 1001 in the same half of the
second, with ones there. That alone accounts for 0.40 mV of y1 between the two periods, which is
the 2.9 uV between the two figures. The second halves held the same bits and gave the same charge
within 0.004 mV.

So the deck reads the circuit correctly, and the figure does not settle because the charge moved
at a chop edge depends on the transfer just before the input chopper turns, while the bits at the
edges differ from period to period. Two changes to the measurement were tried on the same copies
and dropped, since neither settled the figure:

- Adding back the charge that the top plates carry off the summing nodes in every transfer (the
  first OTA's finite gain leaves them y1 / A off virtual ground) moved the figure by 0.38 and
  -0.10 uV in samples 1 and 2, and sample 1 then differed by 1.67 uV between its periods instead
  of 0.98 uV.
- Reading y1 1 ns before the end of each transfer instead of in P1 put one count more in the
  window of samples 2 and 6, which the change of y1 must then cancel to better than 0.1 %. It gave
  8.31 and 5.66 uV, against 3.33 and 2.43 uV read in P1, with 2.2 and 3.0 uV between the periods.

The first integrator has not quite settled when a transfer ends. Over the last 50 ns of P2, y1
still moves by 0.05 to 0.08 mV after each 0.3 V step of the DAC, and the summing nodes by
0.03 mV, in a direction set by that step. At a chop edge the input chopper turns 1.3 ns after P2
falls and the output chopper 8 ns later, so the OTA's unfinished settling is turned around with its
inputs and outputs, and this is the likely source of the bit-dependent charge. The deck was
therefore left as it was, and attempt 3 moved the chop edge to the end of phi1, after the OTA has
had a whole phase more to settle. A copy of the deck for sample 2 with attempt 3 gave 0.87 uV,
with its first period within 0.09 uV, where attempt 2 had left 2.58 uV between the periods.

A copy of the deck for sample 3 with attempt 2 and T-shaped reset switches on the first
integrator (the middle node held at VCM while MRST is low) gave 8.27 uV against 8.50 uV, so the
leakage of the reset switches, which see the common-mode difference between y1 and the summing
nodes, is not what set sample 3.

With the first OTA's output chopper inside the OTA, and brs_sarm, brs_dac and brs_clkgen as they
now stand, the deck gave at tt 5.18 to 23.7 uV on the four samples that print a figure, at ss_cold
0.90 to 22.9 uV on all eight, and at ff_hot 16.4 and 42.2 uV on two, while the others moved by 0.54
to 19.9 uV between one period and two (`signoff sim signoff/bafrailsense.toml mod_offset --corner X
--samples 8`, schematic). The row misses at every corner.
