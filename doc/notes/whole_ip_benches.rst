Whole-IP benches after the power-up change
==========================================

Sense voltage of the chain bench
--------------------------------

The first chain runs with `uic` read 164, 163 and 164 ones at tt, ss_cold and ff_hot, and the
typical one missed mean_20mv_tt at 1.58 %FS. The deck's sense voltage was 19.46 mV at tt, not
20 mV. Its shunt carried tc1 without tnom, so ngspice took 10 mOhm at 27 C while the load current
assumed 25 C, and the load scaled its current with the rail after the rail's 50 mOhm source
resistance, which drops 0.1 V at 2 A. The shunt is now a model with tnom = 25, and the load scales
with the rail source. The chain, chain_high, idle, cal_step and startup decks share both lines.

Front gain and Cs1
------------------

With the new clock generator the sampler deck gave a front gain of 9.18 at tt, against 8.93 with the
old one. Cs1 of the first integrator is now 21 um square, so Cs1 / Cdac1 = 1.515 and the product
stays at 13.9 (benches/nominal.spice). The chain then read 163, 163 and 162 ones at 20.000 mV
(-0.625, -0.625 and -1.75 %FS, `signoff sim signoff/bafrailsense.toml chain`, schematic).

Load decoupling
---------------

The offset and sampler decks already put 10 uF with 5 mOhm of ESR on the load end of the trace,
because the 0.5 nH rang at GHz after each rail switch edge. The whole-IP decks had no such load.
They now have it, as a load on this rail would.

Calibration step
----------------

cal_step first read the step from the time average of the buffer output, handover spikes
included, and gave 50.8 % at tt. Reading the 16 samples that phi1 leaves on Cs1 gave 43.5 %. With
the load decoupling and the run-detect change of brs_clkgen the figures became -62.0 %, +49.5 % and
-2.75 % at tt, ss_cold and ff_hot. The sense step is right (201.8 uV at tt), and so is the front
gain (9.14, 9.31, 9.08). The mean of one chop period at the buffer output moves by about 1 mV from
one period to the next, as much as the step itself, so a single period in each window cannot show
2 %. The cause of that movement is not found; the modulator's kickback on the buffer through Cs1,
which depends on the bits of the period, is the first suspect. The row is open.

Sequencer builds with short windows
-----------------------------------

brs_seq did not elaborate with 16-cycle windows (WIN_LOG2 = 4), because the saturation of the gain
word selected the bits above 17 of a word only 18 bits wide. It now compares the shifted word with
zero, which is the same test for every width; seq_smoke still meets its rows.
