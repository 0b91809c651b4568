Simulation cost of the whole IP
===============================

A whole-IP transient first cost about 31 s of one core per simulated microsecond in the steady
state, so no whole-IP row could run in CI. Three changes brought a 170 us chain run to 20 to 22
minutes at every corner, with nine runs on the 8 cores (development runs of the chain bench named
in the README).

Power-up without an operating point
-----------------------------------

The DC operating point of the whole IP never converged, and ngspice fell back to a transient
operating point of about 100 s, which left the latches wherever it ended. Every transient deck now
powers up from 0 V with `uic` and KLU, with each supply ramping through its source resistance.

Clock generator
---------------

The first brs_clkgen held 663 of the IP's 1400 transistors, most of them in kit cells and in a chop
counter. The cycle state moved into brs_seq and brs_clkgen became timing only, in 157 transistors (156 after the change below)
(doc/notes/clock_generator.rst). The profile of the chain deck at tt between 26 and 34 us
(`make profile BENCH=chain FROM=26u TO=34u CONFIG=benches/long.toml AT=tstop=1u`, three to four
other runs on the machine) then gave 18.6 s per microsecond, with 482 accepted and 191 rejected time
points a clock cycle, against 53.3 s, 607 and 245 with the old generator (24 to 30 us, four to five
other runs).

Where the time points go
------------------------

A copy of that deck saved every node from 26 to 28 us. Binned by the time within the 500 ns cycle,
about 180 accepted points a cycle fell within 20 ns of the rising CLK edge and about 260 from 250 to
290 ns, around the handover. The nodes that moved most in the steps under 60 ps were, in order, the
internal node of the two long PMOS of the run-detect node in brs_clkgen, the comparator's clock and
regeneration nodes, the two kit inverters inside each of the 24 brs_sw_cs switches of the
modulator, which switch one after another, and the rail-referenced level shifters of brs_core at
the handover. The run-detect node was a modelling fault and is now one device
(doc/notes/clock_generator.rst). The switch drivers and level shifters are unchanged.

XSPICE and trtol
----------------

d_cosim is an XSPICE device, and ngspice then lowers trtol from 7 to 1 for the whole circuit
("Reducing trtol to 1 for xspice 'A' devices" in every whole-IP log). The step control then treats
the analog as if every edge had to be resolved to the digital event's precision. With
`set xtrtol=7` a pair of truncated chain runs at tt (26 and 36 us) gave 14.1 s per microsecond and
161 accepted and 55 rejected time points a cycle, against 17.3 s, 480 and 190 without it. The
sequencer's inputs are sampled 2 ns after the clock through the bridges, so no event depends on the
analog step size. Both configurations set `xtrtol=7` through [spice] init.

Result
------

With all three changes, the chain deck in the steady state after MRST (40 to 50 us, `make profile`
at each corner with a CI run beside it) takes 10.2 s of one core per simulated microsecond at tt,
10.6 s at ss_cold and 10.8 s at ff_hot, with 155 to 160 accepted and 47 to 55 rejected time points a
cycle. The time-point budget of 250 a cycle is met; the rate is just above the 10 s budget on a
loaded machine.

CI time
-------

A landing after 43ecb24 with the same whole-IP decks did not finish within its CI's 7200 s, where
that of 43ecb24 had passed in 6167 s. The offset runs (24 of 167.5 us), the mod_offset runs (24
of 55.5 us) and the six startup runs held most of it, and two parts of that were waste.

The offset and mod_offset decks judge one window after the hold and the guard, and spent 38.5 us of
power-up, hold and guard before it. They now run a build of brs_seq with a 4-cycle hold and a guard
of one chop period (HOLD_CYCLES=4, GUARD_CYCLES=16), so their windows open at 16.5 us. Runs at tt
with both builds, beside six to ten other ngspice runs, gave these figures.

==================  ========================  ========================
Deck, sample        Product sequence          Short-hold build
==================  ========================  ========================
offset, 1           0.792 uV                  0.804 uV
offset, 2           0.241 uV                  0.248 uV
offset, 3           0.419 uV                  0.398 uV
offset, 4           2.651 uV                  2.627 uV
mod_offset, 1       16 ones, unsettled by     16 ones, unsettled by
                    3.36 uV                   3.18 uV
mod_offset, 2       16 ones, unsettled by     16 ones, unsettled by
                    4.09 uV                   3.74 uV
chain               164 ones, +0.5 %FS        163 ones, -0.625 %FS
==================  ========================  ========================

The product-sequence offset figures and the chain's 164 ones come from a clean-clone CI run of
that landing's commit, stopped before its end, the others from `signoff sim signoff/bafrailsense.toml
BENCH --corner tt` with each build, and offset samples 3 and 4 from a clean-clone CI run of
the short-hold decks on a commit that did not land. The two mod_offset builds, run side by side, took 1152 and
1197 s with the product's sequence and 782 and 810 s with the short hold.

The chain moved by one count, on a mean whose ideal (163.55 ones) lies between the two counts, and
counted 163 at ss_cold and ff_hot as well in that run, against 164 with the product's
sequence, so the chain deck keeps the product's sequence.

The stress report computed the sustained level of every pair above its 1.9 V screen exactly, about
1.4 s a pair in Tcl. At ff_hot VDD is 1.98 V and about 920 pairs are written, so each ff_hot
startup run spent 36 minutes in the report after its last waveform. The report now takes a
one-pass upper bound of each pair (every window of 1 ns holds a whole bin of 0.5 ns, and the lowest
point in that bin, or the higher end of a segment that spans it, bounds the window's minimum) and
computes the exact level from the highest bound down until no bound left can reach the best. On the
ff_hot folder of the same CI run it gave the same figures in 15 minutes, beside seven ngspice runs.


Solver options and the offset figure
------------------------------------

The offset deck spends about 265 accepted and 100 rejected time points a clock cycle, in eight or
so clusters of 20 to 40 points around the edges that follow each CLK edge, and about 80 % of its
analysis time in device evaluation. With itl4 raised from 10 to 30 a profile between 17 and 21 us
counted exactly the same iterations, so the rejected points are step-size rejections, not Newton
failures. Copies of the tt run of sample 1 of that clean-clone CI run (gear, 0.804 uV,
74900 accepted points) were run with one option changed each, beside two to ten other ngspice
runs.

=============================  ===============  ===========  =================
Option                         Accepted points  vos_abs_uv   vos_avg_uv
=============================  ===============  ===========  =================
none (the CI run)              74900            0.804        28.95
bypass=1                       74881            4.831        18.43
reltol=2e-3                    50647            0.744        26.28
xtrtol=10                      62065            6.677        35.35
trapezoidal rule, xmu=0.2      44952            24.07        17.51
trapezoidal rule, xmu=0.4      41830            105.0        93.91
=============================  ===============  ===========  =================

Sample 5 (4.00 uV in the CI run) gave 5.44 uV with the trapezoidal rule at xmu = 0.2. bypass=1 cut
the analysis time of the 17 to 21 us profile by 26 %, and on mod_offset sample 1 at tt it moved the
first integrator's differential output at the window's end from 5.7 to 0.9 mV. The offset figure
moves by microvolts with the step control, so none of these options is used. reltol=2e-3 happened to land near the CI figure on this sample, but with xtrtol=10, which
loosens the same step control less, the figure moved by 5.9 uV, so that agreement is not taken as
evidence.

The tt runs of samples 1 and 5 of the clean-clone CI run of fc1e397 were copied and run again to
their end with one option changed, beside that CI run and each other.

=============================  ============  ============  ===========
Run                            vos_abs_uv    vos_avg_uv    User CPU
=============================  ============  ============  ===========
sample 1, the CI run           2.025         30.59
sample 1, reltol=3e-4          2.968         25.55         1597 s
sample 1, bypass=1             5.746         16.10         854 s
sample 5, the CI run           10.59         39.85
sample 5, reltol=3e-4          3.095         31.35         1518 s
sample 5, bypass=1             7.485         19.70         884 s
=============================  ============  ============  ===========

With reltol tightened both samples read about 3 uV, so the 10.59 uV of sample 5 at the default
tolerance holds about 7.5 uV of integration error, which is also what the stretch row's miss is
made of. Device bypass moved the time average by 14 to 20 uV on both samples, so it is not used.
The row's 25 uV holds at either tolerance. The deck keeps the default tolerance, whose figures are
read as carrying errors of up to about 8 uV, because reltol 3e-4 took 1.8 times the CPU time of
bypass on the same runs, and the offset runs are already the largest part of CI.

Profiles of the offset deck at tt from 20 to 26 us, run side by side beside the same CI run, took
73.5 s with the deck as it stands, 75.9 s with the largest step cut from 20 to 5 ns, 74.3 s at
10 ns and 71.1 s with gear's order allowed up to 3 (maxord=3), with 3163 to 3841 accepted points,
so none of these is used either.
