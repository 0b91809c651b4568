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
