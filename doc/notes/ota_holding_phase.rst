OTA margin in the holding phase
===============================

In phi1 the P2 switches are open, so Cs1 and Cd1 leave the first integrator's summing nodes and
Cint1 alone closes the loop around the first brs_ota, against only the OTA's input and the wiring.
The feedback factor is then near 1, while the OTA drives Cs2 through its phi1 switch. The loop
crosses unity near 32 MHz instead of 19 MHz, where the second stage and the nulling resistor's
pole with the output PMOS gate take more phase. The earlier pm_ota deck held only the integrating
phase and never saw this loop.

The deck now holds both integrators as brs_modulator builds them, with brs_bias, brs_sink, both
DACs, the switches and brs_sarm, in either phase (parameter phase, 1 by default). The first OTA has
its input chopper and Cint1 and drives Cs2 through its phi1 switch. The second has no chopper in
front of it, Cint2 around it and the comparator as its load. With the OTA as it stood (brs_ota of
43ecb24 in the deck of fc1e397), the first OTA gives 50.62 degrees at ss_cold in phi1 (crossover
31.6 MHz) against 89.49 degrees in phi2, and 60.38 and 59.76 degrees in phi1 at tt and ff_hot. The
second gives 53.92 degrees at ss_cold in phi1 (crossover 38.6 MHz) against 92.57 degrees in phi2,
so both phi1 rows fail there (`signoff sim signoff/bafrailsense.toml pm_ota --corner
tt,ss_cold,ff_hot`, schematic).

The first version of the deck set the floating summing nodes with 1 GOhm resistors. At 125 C the
switch junction leakage through them moved the summing nodes by hundreds of millivolts, and at ff
with 1.62 V the first OTA settled with its outputs at VSS. The resistors are now 10 MOhm, whose
pole with Cint sits near 8 kHz. The common-mode margin at ff_hot had read 57.4 degrees from the
shifted operating point and reads 68.9 degrees with 10 MOhm.

Attempts
--------

Each attempt was run on copies of the deck with the OTA netlist edited, at tt, ss_cold and ff_hot in
both phases, at ff_hot_low_vdd in both phases, and at ss_low_rc_hot and ss_low_rc_cold in phi1
(schematic). Margins are the first OTA's differential ones in phi1, and gain-bandwidth is in phi2.
The OTA as it stood had R1 and R2 at L = 32 um, C1 and C2 at 26 um and its output sinks at 3.5
units.

====================================  =========  =========  ============  =============  =========
Change                                ss_cold    ff_hot     Worst of ten  GBW at ff_hot  Kept
====================================  =========  =========  ============  =============  =========
as it stood                           50.43 deg  59.70 deg  50.43 deg     20.41 MHz      first cut
1. R1, R2 L = 24 um                   68.46 deg  54.16 deg  54.01 deg     17.68 MHz      no
2. R1, R2 L = 25 um, sinks 4.5 units  64.53 deg  60.78 deg  60.76 deg     19.71 MHz      no
3. as 2, with C1, C2 28 um            68.19 deg  67.54 deg  67.43 deg     18.32 MHz      yes
====================================  =========  =========  ============  =============  =========

A scan of the resistor alone, with the 1 GOhm deck at ss_cold, where the leakage is negligible,
gave 70.2 degrees at L = 20 um and 25.7 degrees at L = 48 um. A longer resistor lowers its zero and
lifts the loop gain above the second pole, so the crossover rises into the resistor's own pole with
the 0.55 pF gate of M10. At L = 25 um the resistor is 9.25 kOhm at ss_cold, and that pole moves from
about 22 to 29 MHz by estimate, while the crossover falls from 32.0 to 29.1 MHz. At ff_hot the resistor is
7.08 kOhm against 1/gm2 of 3.7 kOhm, so its zero stays in the left half-plane.

The shorter resistor alone cost 5.5 degrees at ff_hot. The output sinks at 4.5 units (M3, M4
W = 36 um) raise gm2 and restore it, and also lift the gain at ff_hot_low_vdd from 69.14 to 70.02
dB. The Miller capacitors at 28 um then add 6.8 degrees at ff_hot for 7 % of gain-bandwidth. M10
and M11 keep their width, so the gate of the output PMOS and the resistor's pole do not move.

Result
------

With the third change and the output sinks at L = 8 um (doc/notes/buffer_common_mode.rst), the
first OTA gives 74.46, 67.15 and 66.90 degrees in phi1 and 88.05, 102.04 and 77.83 degrees in phi2
at tt, ss_cold and ff_hot, with 70.64 degrees of common-mode margin at worst. The second OTA gives
85.32, 89.29 and 75.02 degrees at worst over both phases, with 71.94 degrees of common-mode margin at
worst. The gain is 76.21, 75.50 and 73.16 dB and the gain-bandwidth 25.5, 36.0 and 18.0 MHz in
phi2, and the first OTA draws 120.9 uA at tt (`signoff sim signoff/bafrailsense.toml pm_ota
--corner tt,ss_cold,ff_hot` at fc1e397, schematic). Over the six crossings the worst are 60.72
degrees (first OTA, ff_high_rc_cold, phi1), 74.89 degrees (second OTA, ff_hot_low_vdd, phi2), 70.36
dB and 17.7 MHz (`signoff sim benches/crossings.toml pm_ota`, the same commit).

At 60 mV the whole IP with this OTA gives -0.75 %FS at tt and ff_hot, with integrator swings of
0.389 to 1.516 V (y1) and 0.456 to 1.414 V (y2) at tt and 0.368 to 1.550 V and 0.290 to 1.561 V at
ff_hot (`signoff sim benches/long.toml chain_high --corner tt,ff_hot` at fc1e397, schematic).
Development runs with the OTA as it stood had given 0.265 to 1.639 V and 0.127 to 1.736 V at tt
and 0.194 to 1.845 V and 0.106 to 1.865 V at ff_hot.

At 20 mV the whole IP counts 163 ones of 256 at tt, ss_cold and ff_hot (-0.625 %FS), and the worst
printed mod_offset sample is 23.0 uV (ss_cold), in the clean-clone CI run of fc1e397. At 43ecb24,
with the OTA as it stood and mod_offset on the product's sequence, the chain counted 164 at tt and
the worst printed mod_offset sample was 42.2 uV (ff_hot).
