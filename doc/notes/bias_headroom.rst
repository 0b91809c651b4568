Amplifier headroom at ss_cold
=============================

The first V-to-I in brs_bias and the first sink amplifier used pfet_01v8 for the input pairs and
mirrors. In the kit's model a long pfet_01v8 has a threshold of 1.04 V at tt and 1.15 V at ss and
-40 C, so with a 0.57 V input and a 1.62 V supply the tail and the master diode were driven into
triode. The bias current fell to 3.5 uA at ss_cold and the V-to-I node sat 370 mV below IREF.

Every PMOS in both cells is now pfet_01v8_lvt (0.44 V at tt, 0.66 V at ss_cold). The V-to-I
follower is a native nfet_03v3_nvt, so its gate stays below the amplifier tail, and the loads of
both amplifiers are wide enough that their gate voltage stays under the tail at ff_hot, where a
narrow load left the bias amplifier with 90 mV of offset. The bias outputs now read 9.94 to
10.17 uA over the three corners (bias_startup bench, schematic).
