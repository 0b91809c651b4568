# bafrailsense

bafrailsense is a SKY130 transistor-level high-side current sense for the 3.0 to 5.5 V input rail of
an accelerator chip, feeding power-capping telemetry. A chopped flying-capacitor sampler, an FDDA
buffer and a second-order switched-capacitor sigma-delta modulator digitise the voltage across a
10 mOhm copper trace, and a 20 mA reference sink through the same trace calibrates it.

```
VRAIL --+--[ Rsh 10 mOhm ]--+--> load
        | SNS_P       SNS_N |            ISNK
  +-----v-------------------v-----+        ^
  | brs_core  flying capacitors,  |   +----+-----+
  | rail switches, level shifters |   | brs_sink |<- IREF, SINK_EN
  +---------------+---------------+   +----------+
                  | INP/INN
          +-------v-------+  BOP/BON  +------------------+
          | brs_fdda G=10 |---------->| brs_modulator    |---> BIT
          +---------------+           +------------------+
  brs_clkgen, brs_bias, brs_seq (windows, SINK_EN, MRST, GAIN, READ)
```

## Status

The design is at its first cut. Built so far: brs_bias and brs_sink as xschem schematics with
their sink, sink_step and bias_startup benches. Every other block, bench and row is open and
listed in signoff/pending.

## Results

Figures from `signoff run signoff/bafrailsense.toml`, schematic transistors, over tt, ss_cold and
ff_hot, rails of 3.0 and 5.5 V where the row names them, 16 fixed-seed samples on the sink rows.

| Figure | Limit | Least | Greatest | View |
|---|---|---|---|---|
| sink isink_ma (sink_current, sink_ratio) | 19.8 to 20.2 and 19.94 to 20.06 mA | 19.998 | 20.057 | schematic |
| sink_step t_settle_us | at most 16 us | 4.83 | 5.71 | schematic |
| bias_startup t_start_us | at most 15 us | 10.63 | 11.38 | schematic |

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf into build/xschem |
| `make check` | netlists and runs `signoff run` on every configuration in signoff/ |

The project needs `signoff`, the machine's sign-off command, together with xschem, ngspice and the
sky130A kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.
