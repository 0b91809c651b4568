Sink ratio in the first cut
===========================

The first brs_sink mirrored 200 uA through a PMOS turnaround from the rail into stacked 5 V
diodes. It read 15.07 mA at a 3.0 V rail and 20.59 mA at 5.5 V (sink bench, tt, schematic), and
13.43 to 21.77 mA over corners, rails and 16 samples. The turnaround left saturation at a 3.0 V
rail, and a 2000:1 transistor ratio cannot match to 0.1 % in any reasonable area.

The sink was redrawn as a regulated resistor-ratio sink. An amplifier holds the IREF pin voltage
across Rs, which is 200 res_high_po units in parallel against the 10 in series of Rref, and both
5 V devices have their bodies on their own sources. The sink bench now reads 19.998 to 20.057 mA
over every corner, both rails and 16 samples (`signoff run`, schematic).
