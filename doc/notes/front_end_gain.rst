Front-end gain
==============

The modulator takes the buffer output at the end of phi1, when P1 opens Cs1, not its average. The
sampler bench therefore prints both. At tt the buffer output that phi1 leaves on Cs1 is 9.03 times
the sense voltage, while its average over a chop period is 8.83, because the output differs from
its end-of-phi1 value for part of each cycle. Where it differs was not examined. Cs1 / Cdac1 was first set from the
average and is now 1.546, from the sampled gain of an earlier run of the same deck (8.99), so that
the product with the front end is 13.9.

The gain depends on the corner through the charge shared between the flying capacitors and the
buffer's input pair, which alone holds over 2 pF of gate capacitance. The sampled gain is 9.41 at
ss_cold and 9.03 at ff_hot, with 0.918 and 0.888 of the sense voltage at the buffer inputs against
0.871 at tt (`signoff sim benches/long.toml sampler` at each corner). At ss_cold that reads 4.2 %
high, 1.7 % of full scale at 20 mV, inside the every-corner row but a large part of it. The
calibration removes it from the reading, but not from the uncalibrated chain rows.

After the plate-timing change of brs_clkgen and with the load decoupled in the sampler deck
(doc/notes/offset_sampling.rst), the sampled gain at tt is 8.93 and its average over a chop period
8.67, with 0.855 of the sense voltage at the buffer inputs (`signoff sim benches/long.toml sampler
--corner tt`). With Cs1 / Cdac1 at 1.546 the chain's product is 13.80, 0.7 % below 13.9, about
0.1 %FS at 20 mV; Cs1 was not changed, and the other corners were not rerun.
