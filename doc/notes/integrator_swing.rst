Integrator swing at 60 mV
=========================

The chain_high rows need every integrator output within 0.3 to 1.5 V at 60 mV. With the present
clock generator and Cint1 = 1.94 pF, the whole IP at tt gave -0.75 %FS, y1 from 0.385 to 1.564 V
and y2 from 0.353 to 1.530 V, so both high rows missed (`signoff sim benches/long.toml chain_high
--corner tt`, schematic, an earlier run).

Modulator bench
---------------

The modulator deck was run at vin = 0.551 V, which is 60 mV at the sense input by the nominal
front gain of 9.18. Its error is referred to the sense input by that gain (the deck had used 8.36,
a gain of an earlier front end). The deck also prints the differential and common-mode range
of each integrator.

Most of the first integrator's swing is differential. At 60 mV the second integrator must cancel
the mean DAC charge, so the mean of Cs2 x y1 equals the mean of Cdac2 x d. With d averaging 0.83 V,
y1 carries a differential mean of 0.83 x Cdac2 / Cs2 = 0.50 V, and the loop's ripple on top of it
takes the settled differential output from 0 to 1.07 V. The largest values come in the second and
third cycles after MRST, when the loop starts from zero, and the settled peak falls to 1.39 V after
about 20 cycles. Each phase edge adds a transient of up to about 0.06 V for a few tens of
nanoseconds. The common mode of y1 settles 31 mV above VCM, a static error of the OTA's common-mode
loop, and rises by up to 0.13 V for a few tens of nanoseconds after a phase edge.

Cint1, Cs2 and Cint2 were therefore tried 1.30 times larger (2.52, 0.64 and 2.33 pF). The product
(Cdac1 / Cint1) x (Cs2 / Cdac2) stays at 0.50 and Cs2 / Cint2 at 0.273, so the noise transfer is
unchanged, and Cs1 / Cint1 (cs_ci1_nom of the nominal gains) would become 0.3545.

=====================================  ==========================  ==========================
Figure, modulator at tt                Cint1 1.94 pF               Cint1 2.52 pF
=====================================  ==========================  ==========================
ones of 256 at vin = 0.551 V           234                         234
err_pct_fs                             -0.56                       -0.56
y1 range                               0.360 to 1.524 V            0.487 to 1.402 V
y1 differential, mean                  -0.564 to 1.158 V, 0.497 V  -0.376 to 0.905 V, 0.386 V
y1 common mode, mean                   0.904 to 1.062 V, 0.932 V   0.904 to 1.027 V, 0.932 V
y2 range                               0.455 to 1.396 V            0.549 to 1.292 V
ones of 256 at vin = 0.1836 V (20 mV)                              163, -0.55 %FS
=====================================  ==========================  ==========================

The runs were `signoff sim CONFIG modulator --corner tt --at vin=0.551` with the old capacitors and
`--at vin=0.551,0.1836` with the new ones, schematic. The modulator deck is in no configuration,
so CONFIG was a scratch copy of benches/long.toml with a bench entry for it.

Whole IP
--------

In the whole IP the larger capacitors did not help. `signoff sim benches/long.toml chain_high
--corner tt` gave -0.75 %FS (met), with 234 ones, y1 from 0.372 to 1.560 V and y2 from 0.071 to
1.781 V, so chain_high_y1_high, chain_high_y2_low and chain_high_y2_high missed. The peak
differential outputs were 1.148 V for y1 and 1.690 V for y2.

The extremes of y1 fall between 55.50 and 55.54 us, at the first P1 after a CHOP edge, when the
output chopper of the first OTA turns. A copy of the same deck stopped at 64 us, saving the phases,
CHOP and the buffer outputs, reproduced the same extremes. At every chop edge the OTA's outputs must
exchange their voltages, and while they slew the differential y1 swings to about -0.7 times its
value before the edge and comes back within the same P1 (1.034 V before the edge at 55.51 us,
-0.725 V at the dip, 1.026 V at the end of P1). In the same 40 ns y1p reaches 1.560 V and 0.607 V
and y1n 1.356 V, so the row's peaks are this transient and not the settled state. The dip follows
the state that y1 holds at the edge, which in the whole IP reached 1.034 V against at most 0.905 V
in the modulator deck with the same capacitors, so the larger Cint1 hardly moved the whole-IP peak.
After that edge the bitstream holds 30 ones in a row, and y2 reaches its extremes at 62.75 us, near
the end of that run. Why the loop answers that edge with such a long run was not found.

The larger capacitors were not kept, because they also took y2 below 0.3 V, and brs_modulator keeps
Cint1 = 1.94 pF. A fix must keep the first OTA's output from swinging out at the chop edges, for
example by turning the output chopper while y1 is small, or by a faster slew of the OTA's outputs.
Neither was tried. This was the second attempt at the chain_high swing rows, and
chain_high_y1_high and chain_high_y2_high remain open.

Chopper inside the first OTA
----------------------------

The third attempt removed the output swap. brs_ota now holds a small chopper between its first
stage and its output transistors, inside the Miller loop, and the first integrator's OTA drives y1
directly, so its outputs never exchange their voltages at a chop edge. Only the first stage's
outputs swap, and they differ by y1 divided by the second stage's gain. The OTA's own figures are
in OTA bandwidth at 125 C.

==========  =================  ==================  ==================  ==================
Corner      Mean error         y1 range            y2 range            Output chopper
==========  =================  ==================  ==================  ==================
tt          -0.75 %FS          0.385 to 1.564 V    0.353 to 1.530 V    outside the OTA
tt          -0.75 %FS          0.290 to 1.608 V    0.254 to 1.622 V    inside
ss_cold     +0.375 %FS         0.382 to 1.480 V    0.473 to 1.330 V    outside the OTA
ss_cold     +1.5 %FS           0.401 to 1.439 V    0.608 to 1.192 V    inside
ff_hot      -3.0 %FS           0.242 to 1.765 V    0.138 to 1.837 V    outside the OTA
ff_hot      -1.875 %FS         0.353 to 1.738 V    0.273 to 1.679 V    inside
==========  =================  ==================  ==================  ==================

The runs were `signoff sim benches/long.toml chain_high --corner X` (schematic, whole IP); the rows
outside the OTA at ss_cold and ff_hot come from `signoff sim signoff/bafrailsense.toml chain_high`
with the commit before the change. With the chopper inside, ff_hot gained 1.1 %FS of mean error and
most of its swing back, but tt lost about 0.1 V at both ends, with y1 up to 1.29 V apart
differentially. At 60 mV, 0.83 of the modulator's range, the modulator deck alone already took y1
from 0.360 to 1.524 V (Modulator bench above), so the chop edge is not the only cause. This was the third attempt at the swing rows. chain_high_y1_low,
chain_high_y1_high, chain_high_y2_low and chain_high_y2_high remain open. The chopper was kept,
because it also brings ota_gbw within its row at every corner and crossing.

The same bench after brs_sarm and brs_dac took gates of their own and brs_clkgen its run-gate
multiplexer (`signoff sim benches/long.toml chain_high --corner X`, schematic, whole IP) gave:

==========  =================  ==================  ==================
Corner      Mean error         y1 range            y2 range
==========  =================  ==================  ==================
tt          +0.375 %FS         0.265 to 1.639 V    0.127 to 1.736 V
ss_cold     +1.5 %FS           0.419 to 1.438 V    0.579 to 1.218 V
ff_hot      -1.875 %FS         0.194 to 1.845 V    0.106 to 1.865 V
==========  =================  ==================  ==================

Gates that changed only the comparator's and the DAC's internal nodes moved the swing at tt by up to
0.13 V, so at 60 mV the extremes depend on the bit pattern that the loop happens to take, and the
rows need the loop scaled for that input, not a smaller transient.


With both OTAs compensated for their holding phase and VCM_OUT between VREFP and VREFN
(doc/notes/ota_holding_phase.rst, doc/notes/buffer_common_mode.rst), the same bench at fc1e397
gave -0.75 %FS at tt and ff_hot, y1 from 0.389 to 1.516 V and y2 from 0.456 to 1.414 V at tt, and
y1 from 0.368 to 1.550 V and y2 from 0.290 to 1.561 V at ff_hot. Only chain_high_y1_high still
misses at tt, and chain_high_y1_high, chain_high_y2_low and chain_high_y2_high at ff_hot.
