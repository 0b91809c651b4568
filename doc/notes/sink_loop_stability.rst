Sink loop stability
===================

The first regulated sink oscillated after SINK_EN rose. Two causes were found.

The input pair of the sink amplifier had its bodies on the tail. In weak inversion most of the
gate capacitance of the 2000 um^2 devices is to the body, so the tail, which follows Rs, dragged the
IREF pin (50 kOhm) with it and moved the reference with the output. The pair bodies now sit on
VDD and the IREF pin has 20 pF of decoupling.

With that fixed, the loop still rang at ss_cold with a 5.5 V rail. The zero resistor in series
with the Miller capacitor (about 23 kOhm) flattened the loop gain above 700 kHz, so the crossover
moved out to 6 MHz where the phase had reached -180 degrees. Hand runs with the loop broken at the
gate of the Rs-side input device set the capacitor to 8 pF and the resistor to about 9 kOhm,
giving a phase margin of 72 to 86 degrees and a crossover of 0.72 to 0.96 MHz over the three
corners and both rails. Those AC runs are not part of CI. The sink_settle row in CI covers the
loop: ISNK settles within 0.05 % in 4.8 to 5.7 us (`signoff run`, schematic).
