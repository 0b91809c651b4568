OTA common-mode sense at low resistance and high temperature
============================================================

At the crossing of slow transistors with low-resistance, low-capacitance passives at 125 C and 1.62
V (ss_low_rc_hot), the common-mode loop of the first brs_ota kept 54.5 degrees of phase margin
against the specification's 55 (`signoff sim benches/crossings.toml pm_ota --corner ss_low_rc_hot`,
schematic). The project corners gave 60.0 degrees at worst, at ff_hot.

The output common mode is sensed by two res_high_po resistors of about 1.3 MOhm (nominal), each
bypassed by a MIM capacitor (C3, C4) to MID. The kit model places half of each resistor's
poly-to-substrate capacitance at its ends, so MID carries that capacitance and the CMFB gate beside
the bypass capacitors, and the divider forms a pole and a zero close together. With low sheet
resistance, low MIM capacitance and the heat, the pair moves up to the 2.5 MHz common-mode
crossover. A copy of the pm_ota deck at ss_low_rc_hot that printed the transfer from the output
common mode to MID showed 7.2 degrees of lag and 2.2 dB of loss at the crossover. In the same copy,
twice the resistor length made the margin worse (51.8 degrees), because it doubles the parasitic
capacitance as well.

C3 and C4 are now 8 x 8 um instead of 6 x 6 um, so the bypass dominates the parasitic capacitance at
MID. The margin at ss_low_rc_hot is 59.8 degrees (`make crossings`, schematic). The larger
capacitors load each output in the differential mode and cost 1 to 2 % of gain-bandwidth and about
half a degree of differential margin.

At the project corners the first OTA now gives 71.4 / 78.5 degrees (differential / common mode) and
19.8 MHz at tt, 72.5 / 86.6 degrees and 27.0 MHz at ss_cold, and 64.7 / 64.6 degrees and 14.1 MHz at
ff_hot, and the second integrator's OTA 71.5 / 71.4 degrees at worst, at ff_hot (`signoff sim
signoff/bafrailsense.toml pm_ota --corner tt,ss_cold,ff_hot`, schematic), before the Miller
capacitors and the chopper changed (OTA bandwidth at 125 C). The whole-IP figures in the README come
from the clean-clone CI run of 4871e39, which holds both changes.
