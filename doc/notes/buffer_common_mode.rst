Buffer common-mode loop at the 1.62 V supply
============================================

The common-mode loop of brs_fdda kept 26.0 degrees of phase margin at ss_cold in phi1 and 41.1
degrees in phi2, against the specification's 55, while brs_bias set VCM_OUT to VDD / 2 (0.81 V at
1.62 V) and the first integrator's sampling branch loaded the outputs (`signoff sim
signoff/bafrailsense.toml pm_buffer --corner ss_cold --at phase=1,2`, schematic). At the 1.62 V
crossings it gave 26.0 / 41.1 degrees at ss_cold_high_rail, 53.1 / 61.0 at ff_hot_low_vdd, 21.3 /
37.3 at ss_low_rc_cold and 43.7 / 56.0 at ss_low_rc_hot (phi1 / phi2, CHOP high). The earlier deck
drove VCM_OUT from an ideal 0.9 V at every corner, so it never saw the low common mode. On 5 of the
8 mismatch samples at ss_cold the operating point failed and the transient fallback landed with the
loop unsettled or the outputs apart, so buffer_offset_raw gave no figure there.

Cause
-----

The feedback pair's gates sit at the output common mode, VCM_OUT plus the CMFB's own offset, about
0.87 V at ss_cold. Its tail (M3, L = 8 um, 80 uA) is then left with 0.22 V, near the edge of
saturation, where its gate-drain capacitance rises to 0.67 pF against 0.05 pF for the signal tail
(operating points of the pm_buffer deck at ss_cold). Every common-mode move of the feedback gates
moves TF with them and couples through that capacitance into IBN, and from IBN every mirror of the
cell moves the output the same way, against the CMFB. In a copy of the deck with M3 replaced by an
ideal 78 uA the margin in phi1 went to 78.9 degrees, while the tail's output conductance alone (an
ideal source with 124 kOhm) gave 70.6 degrees. In phi1, Cs1 also couples the outputs onto VCM_OUT,
which only brs_bias's divider and 5 pF hold, and the margin falls further.

Attempts
--------

Each was run on copies of the pm_buffer deck, and none is kept.

1. Both pairs as low-threshold devices: 64.8 degrees at ss_cold in phi1, but a raw offset of about
   0.5 mV at 1 sigma against 0.33 mV.
2. Both tails at L = 4 um or 2 um with the same W/L: the common-mode loop gain never crossed unity
   and the noise rose to 17 to 27 nV/rtHz.
3. M28, the CMFB device on VCM_OUT, at 16 times the width of M27 on the mid point, so mid settles
   0.1 to 0.16 V above VCM_OUT and the feedback tail keeps 0.34 V, with R3 and R4 at 5.45 um to
   hold the buffer gain at 10.12 (it fell to 10.05 with the tail saturated). Every pm_buffer row
   was met at every corner, in both phases and CHOP states and at the seven crossings: 63.5 degrees
   at ss_cold and 60.0 degrees at ss_low_rc_cold at worst, raw offset 0.254 mV. front_gain gave
   9.167, 9.281 and 9.080 and cal_step -0.37, -0.07 and +0.14 % at tt, ss_cold and ff_hot. The chain
   at tt then counted 162 ones in 256 cycles, -1.75 %FS against mean_20mv_tt's 1.5 %FS, where the
   earlier cell counts 164 (+0.5 %FS); ss_cold and ff_hot kept 164 and 163 (`signoff sim
   signoff/bafrailsense.toml chain cal_step`, schematic, with and without the present brs_ota).

A VCM_OUT from a bias current into a resistor would follow the sheet resistance (+14 and -15 % at
the resistor corners), and a divider tap at 0.55 VDD gave 62.8 degrees at ss_cold but puts VCM_OUT
at 1.09 V at ff_hot, where the integrators already swing past their rows. Neither was taken
further.

A VCM_OUT divider between VREFP and VREFN, the midpoint of the modulator's own reference (0.90 V
with the bench's 1.40 and 0.40 V), holds the common mode at 0.9 V at every supply and leaves tt
where it is. Copies of the pm_buffer deck with brs_bias's VCM_OUT divider moved from VDD and VSS
onto VREFP and VREFN, each through 10 Ohm, and the hold source at 0.9 V gave a common-mode margin
of 61.8 and 69.0 degrees at ss_cold (phi1 and phi2, both CHOP states), 62.5 and 68.9 at tt, 63.0
and 68.0 to 68.9 at ff_hot, and 58.9 degrees at worst over the seven crossings (ss_low_rc_cold,
phi1), with the differential loop at 73.9 degrees or more. Every ss_cold mismatch sample then found
its operating point, with raw offsets of -0.22 to +0.42 mV (0.25 mV at 1 sigma over 8 samples) and
a gain of 9.89 to 10.21. The low-frequency gain moved from 10.16 to 10.06 at ss_cold and from 10.11
to 10.15 at ff_hot. This is the fix now in brs_bias (below).

Fix
---

brs_bias's VCM_OUT divider now runs from VREFP to VREFN, with its 5 pF kept, so VCM_OUT sits at the
midpoint of the modulator's reference at every supply and draws about 2 uA from VREFP in place of
4 uA from VDD. The runs below are `signoff sim` of the sign-off configuration at tt, ss_cold and
ff_hot and of benches/crossings.toml at the six crossing corners (schematic).

================  ===========================  ====================  ===============
Corner            pm_cm phi1 / phi2 (deg)      raw offset, 1 sigma   noise (nV/rtHz)
================  ===========================  ====================  ===============
tt                62.5 / 68.9                  0.255 mV              14.7
ss_cold           61.8 / 69.0                  0.253 mV              12.5
ff_hot            63.0 / 68.9                  0.249 mV              18.5
ss_low_rc_cold    58.9 / 66.3                  0.253 mV              12.1
================  ===========================  ====================  ===============

The differential loop keeps 73.9 degrees or more everywhere. Every ss_cold mismatch sample settles
with VCM_OUT within 0.6 mV of 0.9 V, although on 6 of the 8 the direct operating point still fails
and ngspice's transient fallback finds it.

The OTAs take the same VCM_OUT as their common mode, and at 1.62 V the higher common mode leaves the
first OTA's output PMOS less headroom. ota_gain at ff_hot_low_vdd fell from 70.02 to 69.37 dB, below
its 70 dB row. The output sinks of brs_ota went from L = 4 um to L = 8 um at the same 4.5 units
(W = 68 um, 121 uA for the pm_ota deck at tt against 119.5 uA), which gives 70.36 dB there and 73.2 dB at
ff_hot, with the first OTA's differential margin at 60.7 degrees at worst (ff_high_rc_cold, phi1).

The deck
--------

The deck cuts the common-mode loop in the CMFB amplifier's input, with a voltage source between the
VCM_OUT net and the cell's pin, T = (mid - vcm_out) / (vcm_pin - mid), so the path through Cs1 onto
VCM_OUT stays in the loop. On some mismatch samples the operating point fails and ngspice falls back
to a transient one, which left brs_bias's divider unsettled (VCM_OUT 0.69 to 0.88 V at ss_cold), so
an ideal 0.9 V, the divider's own value, through 100 kOhm holds the net beside it.
