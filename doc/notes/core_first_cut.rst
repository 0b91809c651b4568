Sampler core first cut
======================

brs_core holds four 10.4 pF cap_mim_m3_1 plates (W = L = 72 um) with the bottom plate on the rail
side, eight brs_railsw with their level shifters, and brs_sw_mid select and reset switches and a
brs_sw_hold on every low-voltage plate. The A and B plates that go to SNS_N in the first chop phase
are wired to INP, because brs_fdda inverts while CHOP is low. A debug run with the first wiring gave
-191 mV at the buffer output for +19.7 mV at the shunt. No completed run has yet confirmed the sign
of the swapped wiring.

Three faults were found in the development runs of the sampler deck at tt. None of the sampler
or offset runs completed with a figure.

The chop counter in brs_clkgen races. Its flip-flops are all clocked on one edge, with Q feeding
the D inputs of the others through XOR and AND gates, and in the sampler deck some of them toggled
0.5 to 1 ns after the first on the same edge, so the count jumped and the chop phase moved. The
failure came at different counts in different runs and also at finer time steps, so the 0.5 ns
step rule of the clkgen bench only hides the race. The counter needs hold delay in its D paths or
a structure without a same-edge path from Q to D, rechecked at every corner.

VCM_IN from brs_bias has a Thevenin resistance of about 100 kOhm with 10 pF of decoupling, against
four 10.4 pF plates that start at VSS. After 7 us the buffer inputs had reached only 0.79 V of
their 1.17 V, and the buffer's gain stayed near zero below about 0.6 V. VCM_IN now
comes from 20 res_high_po units of about 2.7 kOhm (12 kOhm Thevenin, about 33 uA) with 20 pF of MIM
decoupling. In a development deck with two plates reset through brs_sw_mid every 500 ns, the plates
come within 21 mV of their final value after four resets at tt, and each reset moves VCM_IN by
5.5 mV, which recovers before the next. A 4.8 kOhm divider settled within 3 mV at every corner but
drew 85 uA, more than a common-mode reference needs.

The buffer inputs keep their charge from one pair to the next, so within a chop half the input
difference converges towards the full sense voltage: 0.64, 0.92 and 0.96 of it in the first three
cycles after a chop edge. The front-end gain over a chop period is therefore nearer 9.5 than the
8.36 that the 1.96 pF input capacitance alone predicts, and the chain's Cs / Cdac and the nominal
gain of the offset row must be set from a measured transfer.

A run of the front end simulates at about 33 s per microsecond, so a 16-chop-period offset run
takes about 75 minutes a corner.
