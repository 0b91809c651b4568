Modulator leaf cells
====================

Six failures were met while brs_ota, the switches, brs_chop and brs_sarm were brought up on their
benches.

The nulling resistor of the first brs_ota was about 4.5 kOhm at ff_hot, close to 1/gm of the
second stage (4.3 kOhm), so its zero gave no phase lead. It is now about 7.1 kOhm, the NMOS mirrors
are L = 4 um, the common-mode sense resistors about 1.3 MOhm, and the second stage L = 2 um,
W = 56 um.

The first pm_ota bench injected a voltage at the OTA input only, which left the input capacitance
off the return node. The bench now uses voltage and current injection in two runs (Tian's method),
and noiseless resistors set the operating point of the floating summing nodes.

At ff_hot the bench settled with every node at VSS once the choppers were in the loop. A 1 GOhm path
from each summing node to VCM removed that state.

The common-mode margin fell to 53.4 degrees at ff_hot once the choppers were added. A narrower
CMFB pair (W = 1 um, L = 2 um) brought the common-mode crossover to 2.5 MHz and the margin to 60.0
degrees.

A native nfet_03v3_nvt switch with its gate at 0 V conducts 97 to 400 uA (W = 10 um) with one
terminal at 0 V, so it cannot isolate a plate held at VSS during power-up, and it leaks 0.63 uA at
ff_hot with a terminal at 0.5 V. The mid-rail switches and the chopper are therefore
low-threshold transmission gates, shown to settle within 13 ns at ss_cold on the switch bench.

The first comparator wired its NAND latch straight to the regenerating nodes, whose unequal load
gave the same decision for +1 mV and -1 mV. Inverter buffers and a NOR latch fixed it, and the
comparator resolves 20 uV at ss_cold.
