OTA bandwidth at 125 C
======================

The first brs_ota runs its input pair in weak inversion, so its transconductance falls with
temperature as 1/T, and the unity-gain frequency of its open-loop gain with the integrator loads
(ota_gbw, at least 15 MHz) was lowest at ff_hot: 14.24 MHz, against 20.1 MHz at tt and 27.4 MHz at
ss_cold (`signoff sim signoff/bafrailsense.toml pm_ota --corner tt,ss_cold,ff_hot`, schematic).

Attempts
--------

================================================  ==============  =======================  ==================
Change                                            GBW at ff_hot   Margin at ff_hot, dm/cm   Kept
================================================  ==============  =======================  ==================
Miller capacitors 28 um square (first cut)        14.24 MHz       65.2 / 60.0 deg           first cut
Miller capacitors 26 um square                    15.01 MHz       59.1 / 57.2 deg           no, see below
26 um, first-stage chopper inside the Miller      15.60 MHz       60.8 / 62.7 deg           yes
loop, common-mode bypass 8 x 8 um
================================================  ==============  =======================  ==================

The smaller capacitors alone raised the unity-gain frequency by 5 % at ff_hot and by 1.6 % at tt,
because the second stage's pole near the crossover holds it there as much as the capacitors do.
That left 0.01 MHz of margin, so it was not kept on its own.

The third row moves the first integrator's output chopper into the OTA, between the first stage
and the output transistors (see Integrator swing at 60 mV). The first integrator's outputs then
drive Cint1 and Cs2 without the chopper's on-resistance and junction capacitance, and the
unity-gain frequency rises by another 4 %. The second integrator's OTA holds the new chopper in its
straight state. The common-mode bypass capacitors of 8 x 8 um come from the crossing at slow
transistors with low passives and 125 C (OTA common-mode sense at low resistance and high
temperature).

With all three changes the first OTA gives 21.4 MHz at tt, 28.7 MHz at ss_cold and 15.60 MHz at
ff_hot, with 66.4 / 76.5, 66.4 / 84.4 and 60.8 / 62.7 degrees of margin, and 75.1, 74.8 and 70.8 dB
of gain (`signoff sim signoff/bafrailsense.toml pm_ota --corner X`, schematic, one corner a run).
At the crossing corners it gives 15.51 MHz at worst, at ff_hot_low_vdd, and 57.9 degrees of
common-mode margin at ss_low_rc_hot (`signoff sim benches/crossings.toml pm_ota --corner ...`, the
six crossing corners). The gain there is 69.16 dB at ff_hot_low_vdd against 70, because the output
PMOS keeps only 0.70 V at 1.62 V and its output conductance rises with the heat.

The Miller capacitors are now 28 um, with a shorter nulling resistor and a larger output stage
(OTA margin in the holding phase).
