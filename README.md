# bafrailsense

bafrailsense is a SKY130 transistor-level high-side current sense for the 3.0 to 5.5 V input rail
of an accelerator chip, feeding power-capping telemetry. A chopped flying-capacitor sampler, an
FDDA buffer and a second-order switched-capacitor sigma-delta modulator digitise the voltage across
a 10 mOhm copper trace (full scale 50 mV, riding on the rail). A 20 mA reference sink, 2000 times
the 10 uA IREF, draws a known step through the same trace, so the host divides its reading by a
gain word in which the trace resistance, its drift, the buffer gain and the ADC reference cancel.

```
VRAIL --+--[ Rsh 10 mOhm ]--+--> load
        | SNS_P       SNS_N |            ISNK
  +-----v-------------------v-----+        ^
  | brs_core  flying capacitors,  |   +----+-----+
  | rail switches, level shifters |   | brs_sink |<- IREF, SINK_EN
  | brs_railok                    |   +----------+
  +---------------+---------------+
                  | INP/INN
          +-------v-------+  OUTP/OUTN  +------------------+
          | brs_fdda G=10 |------------>| brs_modulator    |---> BIT
          | chop demod    |             | 2x brs_ota,      |
          +---------------+             | brs_sarm, brs_dac|
                                        +------------------+
  brs_clkgen (phases, handover, selects, resets, rail plates, CHOP), brs_bias (IREF to biases, VCM_IN, VCM_OUT)
  brs_seq (cycle state, FRAME, windows, SINK_EN, MRST, GAIN, READ)
```

## Host arithmetic

The sequencer counts ones over windows of 2^17 cycles. GAIN is the accumulated running count with
the sink on minus that with it off, divided by 2^8, so it carries 8 fraction bits, and READ is the
plain count of the last reading window. The host computes the load current as

    I = 20 mA x 2^8 x (READ - 2^16) / GAIN

and uses READ and GAIN only while GAIN_VALID and READ_VALID are both high. The trace resistance,
its drift, the buffer gain and the ADC reference cancel in the ratio.

The bench applies VREFP = 1.40 V and VREFN = 0.40 V, each through 10 Ohm. The modulator then
converts +-72 mV at the sense input, and every %FS figure assumes this reference.

## Power-up

brs_seq has no power-on reset. RST_N must stay low while VDD and the rail come up and for at least
one CLK edge after both have reached their settings. A RST_N that rises with VDD leaves the
sequencer's state unknown (doc/notes/sequencer_power_up_reset.rst). The benches release it 1 us
after the later supply is up.

The ADC reference (VREFP, VREFN) rises with VDD or after it, never ahead of it, because VREFP
ahead of VDD feeds VDD through the wells of the DAC's switches.

## Results

Whole-IP figures, schematic transistors. Every bench below but chain_high runs in `signoff run
signoff/bafrailsense.toml` at the corners its rows name. The decks power up from 0 V with `uic` and
KLU and run as long as their sequence (see Simulation cost). The figures come from the clean-clone
CI run of fc1e397 (given under Benches), the worst over corners and samples first, and the last
column names the bench. chain_high at tt and ff_hot comes from runs at fc1e397, and at ss_cold from a
development run with an earlier brs_bias and brs_ota.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| mean_20mv_tt, bitstream mean at 20 mV over 256 cycles from MRST | +-1.5 %FS | 163 of 256, -0.625 %FS, met | chain, tt |
| mean_20mv, the same at every corner | +-3 %FS | -0.625 %FS at every corner (163 of 256 at tt, ss_cold and ff_hot), met | chain |
| offset, input-referred at the buffer output, 16 chop periods, 8 mismatch samples a corner | 25 uV | 10.59 uV at worst (tt sample 5); 0.32 to 10.59 uV at tt, 0.83 to 5.67 uV at ss_cold, 0.50 to 7.35 uV at ff_hot, met | offset |
| offset_stretch (printed, gates nothing) | 10 uV | 10.59 uV at worst, not met | offset |
| cal_step, calibration step referred to the input by the same run's front gain (project row) | +-2 % of 20 mA x Rsh(T) | +0.49 % at tt (worst), +0.27 % at ss_cold, +0.12 % at ff_hot, met | cal_step |
| front_gain, sense input to the buffer output that phi1 leaves on Cs1 (project row) | 9.18 +-1.5 %, 9.0423 to 9.3177 | 9.122 at ff_hot (worst, 0.079 inside), 9.179 at tt, 9.230 at ss_cold, met | cal_step, sink-off window |
| idle_core, typical VDD current with the sink off | 800 uA | 595.2 uA, met | idle, tt, the two chop periods from MRST |
| idle_rail, typical rail current with the sink off | 50 uA | 10.28 uA, met | idle, tt |
| startup_valid, from the later rail to a valid bitstream | 50 us | 21.00 us at worst (rail first at every corner), 20.51 us with VDD first, met | startup, both orders |
| startup_stress, 1.8 V device stress lasting 1 ns | 1.98 V | 2.236 V at ff_hot with the rail first (worst) and 2.232 V with VDD first, drain to source of series NMOS of the rail plate drivers of brs_clkgen (xm138 and xm150); 2.198 V at ss_cold with VDD first (comparator latch, xm13) and 2.076 V with the rail first (brs_clkgen xm5); 2.175 and 2.173 V at tt (xm138), not met | startup, both orders |
| mod_offset, modulator input offset at the sense input, 2 chop periods, 8 mismatch samples a corner (project row) | 5 uV | 23.0 uV at ss_cold (worst); at tt 7.42 to 18.64 uV on the 3 samples that print a figure, all above 5 uV, 5 unsettled by 0.55 to 4.03 uV; at ss_cold 1.20 to 23.01 uV on the 5 samples that print a figure (2 above 5 uV), 3 unsettled by 0.52 to 0.57 uV; at ff_hot 22.24 uV on the one sample that prints a figure, 7 unsettled by 0.69 to 16.95 uV, not met | mod_offset |
| chain_high at 60 mV (project row, make target) | +-3 %FS | -0.75 %FS at tt and ff_hot, +1.5 %FS at ss_cold, met | `signoff sim benches/long.toml chain_high --corner X` |
| chain_high integrator swing (project rows, make target) | 0.3 to 1.5 V | y1 0.368 to 1.550 V and y2 0.290 to 1.561 V at ff_hot (worst), y1 0.389 to 1.516 V and y2 0.456 to 1.414 V at tt, not met; ss_cold within (y1 0.419 to 1.438 V, y2 0.579 to 1.218 V) | the same runs |

The offset deck reads the settled buffer output 1 ns before each P1 fall, where the nominal front
gain is defined, and prints the time average of the buffer output beside it as vos_avg_uv. The time
average also holds the handover spikes that follow the opening of P1 and never reach Cs1. It gave
25.8 to 39.9 uV at tt, 1.2 to 12.6 uV at ss_cold and 30.6 to 41.4 uV at ff_hot in the same runs
(doc/notes/offset_sampling.rst). Copies of the tt runs of samples 1 and 5 read 2.97 and 3.10 uV
with reltol tightened to 3e-4, against 2.03 and 10.59 uV at the default tolerance, so the offset
figures carry integration errors of up to about 8 uV, and the stretch row's miss is one of them
(doc/notes/simulation_cost.rst).

cal_step holds the front end, the sink, the bias, the clocks and the sequencer, with Cs1 dumping on
a fixed virtual ground, and integrates with gear at reltol 3e-4. The whole-IP version of the deck
missed by up to 62 %, because the modulator's bit-dependent kick through Cs1 and the default
tolerance moved the settled samples by as much as the 1.85 mV step (doc/notes/whole_ip_benches.rst).

mod_offset misses with mismatch and its figure does not settle within 0.5 uV between one chop
period and two, nor between eight and sixteen (doc/notes/modulator_offset.rst). The startup
stress now sits on the stack nodes of gates with junction areas, which the last series device to
turn off carries 0.2 to 0.4 V beyond the supply for tens of nanoseconds (doc/design_review.rst,
P12, and doc/notes/whole_ip_benches.rst).

## Status

Every block exists at transistor level: the leaf cells as xschem schematics, the levels above as
SPICE (spice/brs_core.sp, spice/brs_modulator.sp, spice/bafrailsense.sp), and the calibration
sequencer as SystemVerilog (rtl/brs_seq.sv), which runs inside ngspice through d_cosim with Icarus
and drives the analog through kit buffers. brs_seq keeps the cycle state (the 16-cycle chop count,
FRAME, the pair and the chop phase) and sets up the next cycle on the rising CLK edge. brs_clkgen
is timing only, 155 transistors of its own with junction areas and no kit cells, and takes the
state into latches inside its handover window (doc/notes/clock_generator.rst).

CI judges chain, cal_step, offset, startup, idle and mod_offset at the corners their rows name,
mod_offset with its 8 samples at tt, ss_cold and ff_hot. chain_high stays a make target in
benches/long.toml, because CI already runs close to its time limit (Benches). The rows that miss
are listed in signoff/pending with their figures.

## Leaf cells

Figures at tt (1.8 V, 27 C, rail 5.0 V unless stated) from `signoff sim signoff/bafrailsense.toml
BENCH --corner tt`, schematic transistors with junction areas and estimated wire loads. The last
column gives the worst over tt, ss_cold and ff_hot from `signoff run`, where a row names them.

| Cell | Function | Bench | Figure at tt | Worst over corners |
|---|---|---|---|---|
| brs_sink | regulated 2000:1 resistor-ratio sink, cascoded 5 V NMOS | sink | ISNK 20.001 to 20.049 mA, 16 samples, both rails | 19.998 to 20.057 mA |
| brs_sink | settling after SINK_EN | sink_step | 5.2 us to 0.05 % at both rails | 5.5 us at ss_cold |
| brs_bias | V-to-I copy of the IREF pin voltage, start-up branch, VCM_IN, VCM_OUT midway between VREFP and VREFN | bias_startup | 10.0 uA outputs, 10.4 us from the start of a 10 us VDD and rail ramp | 11.0 us at ss_cold |
| brs_fdda | gain-10 chopped FDDA, resistive-average CMFB | pm_buffer, VCM_OUT from brs_bias, both phases and CHOP states | 76.2 / 62.5 deg (dm / cm) in phi1 and 78.4 / 68.9 deg in phi2, gain 10.13, raw offset 0.255 mV (1 sigma, 8 samples), 14.7 nV/rtHz, 275 uA, 1.96 pF input | 75.0 deg dm at ff_hot; cm 61.8 deg at ss_cold; 18.5 nV/rtHz |
| brs_ota | two-stage Miller OTA with CMFB and a chopper between its stages, both integrators | pm_ota, both phases | first integrator 74.5 / 76.2 deg (dm / cm) in phi1 and 88.0 / 77.3 deg in phi2, 76.2 dB, 25.5 MHz, 120.9 uA; second integrator, chopper held, 89.1 / 83.0 deg in phi1 and 85.3 / 76.5 deg in phi2 | first integrator 66.9 / 70.6 deg in phi1, 73.2 dB and 18.0 MHz at ff_hot; second integrator 75.0 / 71.9 deg at ff_hot |
| brs_chop, brs_sw_mid, brs_sw_cs, brs_sw_hold | first-integrator chopper, low-threshold transmission gates, plate hold | switch | settling 10.1 ns over 0.4 to 1.4 V, hold 84 uA at 0.1 V | 13.0 ns at ss_cold |
| brs_sarm, brs_dac | StrongARM with NOR latch, reference switches, gates of their own; brs_dff, flip-flop with loaded latch nodes for BIT and the chopper timing | sarm | 0.64 ns decision for 1 mV | 1.13 ns at ss_cold |
| brs_clkgen | non-overlapping phases and delayed copies, handover window, state latches, selects, resets, rail plates, CHOP | clkgen, state lines 0.3 and 3 ns after CLK | 5.12 / 3.51 ns non-overlap, 5.82 ns break-before-make, plates move 10.4 ns after a reset opens, rail plates 0 ns in error over 3.86 us of phi1, 4 CHOP edges | 2.47 ns non-overlap, 3.72 ns break-before-make and a 6.51 ns reset guard at ff_hot |
| brs_railok | rail detector with hysteresis, RAIL_OK on VDD | railok | trips 2.20 to 2.23 V rising, 1.94 to 1.96 V falling, 8 samples | 1.74 to 2.45 V |
| brs_lshift, brs_lshift_on, brs_railsw | rail-referenced level shifters and gate drivers, rail switch | railsw | plate settles in 54 to 62 ns, switches come up in their power-up state | 66 ns |
| brs_seq (SystemVerilog, d_cosim) | cycle state and FRAME, windows, GAIN from accumulated running counts, READ, RAIL_OK handling | seq_smoke | READ 24 and GAIN 4288 for 3/8 and 5/8 bit patterns, CHOP and FRAME periods 8 us, two reset-only cycles after RUN, both flags cleared when RAIL_OK falls in a reading window | logic, tt only |

With VDD ramping in 2 us and the rail absent, RAIL_OK rises to 1.34 V at tt (1.22 V at ss_cold,
1.04 V at ff_hot) for about 0.5 us before it settles low (railok bench, rail_ok_powerup_v, 8
samples a corner). The comparator's output stage pulls up through a pfet of L = 20 um, which is
the likely cause, but this has not been examined. The whole-IP decks hold RST_N low until both
supplies are up.

In 10 of the 24 mismatch-sample runs of pm_buffer in the clean-clone CI run of fc1e397 (three at
tt, six at ss_cold, one at ff_hot) the operating point converged only through ngspice's transient
fallback, after gmin and source stepping failed, and signoff notes this. The raw-offset sigma of
each corner (0.249 to 0.255 mV) includes those samples. The deck's nodesets were not examined
further.

The brs_ota figures come from `signoff sim signoff/bafrailsense.toml pm_ota --corner X` at each
corner, with the Miller capacitors at 28 um, the nulling resistors at L = 25 um and the output
sinks at 4.5 units and L = 8 um (OTA margin in the holding phase, gain at 1.62 V), the common-mode bypass capacitors at 8 x 8 um
and the first integrator's output chopper inside the OTA. The pm_ota deck holds both integrators
as brs_modulator builds them, with brs_bias, brs_sink, the DACs, the switches and brs_sarm, in
phi1 or phi2 (parameter phase). Its default is phi1, where Cint1 alone closes the first loop, so the
specification's pm_ota rows judge that phase, and ota_gain and ota_gbw are taken in phi2.

The clkgen figures come from `signoff sim signoff/bafrailsense.toml clkgen --corner X --at
state_ns=0.3,3` at tt, ss_cold and ff_hot (schematic). Both state delays agree within 0.1 ns.

The buffer's differential margin is computed from its closed-loop transfer to the feedback pair's
gates (T = H / (1 - H)), which holds because the signal and feedback pairs are identical and the
divider sits inside the cell. Its common-mode loop is cut in the CMFB amplifier's input by a
voltage source between the VCM_OUT net and the cell's pin, so the path from the outputs through Cs1
onto VCM_OUT stays in the loop. The deck takes VCM_OUT from brs_bias and loads the outputs with the
first integrator's sampling branch in phi1 or phi2 (parameters phase and chop). The locked rows run
it in phi1 with CHOP high, and pm_buffer_dm_phases and pm_buffer_cm_phases hold both phases and
both CHOP states. VCM_OUT is the midpoint of VREFP and VREFN (0.90 V with the benches' 1.40 and
0.40 V), not VDD / 2, because at 0.81 V the feedback pair's tail was left near triode and the
common-mode loop kept 26.0 degrees at ss_cold in phi1 (doc/notes/buffer_common_mode.rst). Each
OTA's loop is broken at its own inputs by voltage and current injection.

## Crossings

Each leaf bench is also run once, outside CI, at the crossings that the specification's ranges
allow. The configuration benches/crossings.toml includes the sign-off configuration and adds six
corners to its three. `signoff sim` with `--corner` judges every row of a bench at the corners it
is given, in place of the corners that the row names, so the rows held to the project's corners or
to tt alone are judged at the crossings as well. `make crossings` runs

    signoff sim benches/crossings.toml sink sink_step bias_startup pm_buffer pm_ota switch sarm \
      clkgen railok railsw seq_smoke --corner ss_cold,ss_cold_high_rail,ff_hot_low_vdd,\
      ss_low_rc_cold,ss_low_rc_hot,ff_high_rc_hot,ff_high_rc_cold -j 2 --out build/signoff/crossings

which takes about 16 minutes on two cores of a loaded machine and ends with a failure while a row
misses. The whole-IP benches are not part of it.

| Corner | Process | VDD | Temperature | Resistors and capacitors | Rail |
|---|---|---|---|---|---|
| ss_cold (project) | ss | 1.62 V | -40 C | high | 3.0 V |
| ss_cold_high_rail | ss | 1.62 V | -40 C | high | 5.5 V |
| ff_hot_low_vdd | ff | 1.62 V | 125 C | low | 3.0 V |
| ss_low_rc_cold | ss | 1.62 V | -40 C | low | 3.0 V |
| ss_low_rc_hot | ss | 1.62 V | 125 C | low | 3.0 V |
| ff_high_rc_hot | ff | 1.98 V | 125 C | high | 5.5 V |
| ff_high_rc_cold | ff | 1.98 V | -40 C | high | 5.5 V |

The passive crossings set the supply and the rail that are hardest on their transistors, low for
ss and high for ff, and run at both ends of the temperature range. The sink, sink_step and railsw
benches sweep the rail over 3.0 and 5.5 V at every corner, and no other row moves with the rail,
so ss_cold_high_rail repeats ss_cold.

The figures below come from `make crossings` (schematic transistors). Each is the worst at that
corner over the mismatch samples and the bench's sweeps (rail, state delay, clock phase), or the
range where a row has two bounds, and buffer_offset_raw is the sigma of its 8 samples. Figures in
bold miss their row.

| Bench | Row | Limit | ss_cold | ss_cold_high_rail | ff_hot_low_vdd | ss_low_rc_cold | ss_low_rc_hot | ff_high_rc_hot | ff_high_rc_cold | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| sink | sink_current | 19.8 to 20.2 mA | 19.998 to 20.043 | 19.998 to 20.043 | 19.998 to 20.05 | 19.996 to 20.052 | 19.997 to 20.049 | 20.006 to 20.047 | 20.005 to 20.049 | met |
| pm_buffer | pm_buffer_dm | >= 55 deg | 78.59 | 78.59 | 75.783 | 73.87 | 74.451 | 78.629 | 78.874 | met |
| pm_buffer | pm_buffer_cm | >= 55 deg | 61.787 | 61.787 | 63.048 | 58.938 | 61.391 | 65.569 | 62.446 | met |
| pm_ota | pm_ota_dm | >= 55 deg | 67.147 | 67.147 | 66.548 | 74.42 | 68.383 | 76.966 | 60.719 | met |
| pm_ota | pm_ota_cm | >= 55 deg | 82.912 | 82.912 | 70.456 | 75.621 | 71.8 | 77.021 | 80.146 | met |
| pm_ota | pm_ota1_dm | >= 55 deg | 67.147 | 67.147 | 66.548 | 74.42 | 68.383 | 76.966 | 60.719 | met |
| pm_ota | pm_ota1_cm | >= 55 deg | 82.912 | 82.912 | 70.456 | 75.621 | 71.8 | 77.021 | 80.146 | met |
| sink | sink_ratio | 19.94 to 20.06 mA | 19.998 to 20.043 | 19.998 to 20.043 | 19.998 to 20.05 | 19.996 to 20.052 | 19.997 to 20.049 | 20.006 to 20.047 | 20.005 to 20.049 | met |
| sink_step | sink_settle | <= 16 us | 5.4687 | 5.4687 | 4.9454 | 3.9032 | 5.0231 | 7.3107 | 5.4074 | met |
| bias_startup | bias_startup | <= 15 us | 10.975 | 10.975 | 10.125 | 9.9771 | 10.175 | 11.275 | 10.875 | met |
| pm_buffer | buffer_offset_raw | <= 0.33 mV | 0.2532 | 0.2532 | 0.26027 | 0.25292 | 0.25718 | 0.25166 | 0.2518 | met |
| pm_buffer | buffer_noise | <= 20 nV/rtHz | 12.463 | 12.463 | 18.738 | 12.084 | 18.928 | 18.886 | 11.836 | met |
| pm_ota | pm_ota2_dm | >= 55 deg | 89.293 | 89.293 | 74.895 | 84.892 | 76.557 | 87.179 | 84.958 | met |
| pm_ota | pm_ota2_cm | >= 55 deg | 82.094 | 82.094 | 71.863 | 76.324 | 72.981 | 77.167 | 80.421 | met |
| pm_ota | ota_gain | >= 70 dB | 75.496 | 75.496 | 70.364 | 75.137 | 72.921 | 73.625 | 76.957 | met |
| pm_ota | ota_gbw | >= 15 MHz | 35.959 | 35.959 | 17.731 | 29.859 | 17.772 | 19.9 | 35.794 | met |
| switch | switch_settle | <= 23.5 ns | 13.021 | 13.021 | 9.3945 | 10.603 | 10.816 | 11.238 | 10.638 | met |
| sarm | sarm_decision | <= 20 ns | 1.1279 | 1.1279 | 0.6602 | 1.1279 | 0.8987 | 0.5668 | 0.4679 | met |
| sarm | sarm_correct | >= 1 flag | 1 | 1 | 1 | 1 | 1 | 1 | 1 | met |
| railok | railok_rise | 1.6 to 2.8 V | 1.9855 to 2.0158 | 1.9855 to 2.0158 | 1.98 to 2.0103 | 1.9855 to 2.013 | 1.9828 to 2.0158 | 2.42 to 2.453 | 2.42 to 2.4509 | met |
| railok | railok_fall | 1.6 to 2.8 V | 1.7407 to 1.7683 | 1.7407 to 1.7683 | 1.7462 to 1.771 | 1.7407 to 1.7683 | 1.7407 to 1.7683 | 2.134 to 2.1615 | 2.1337 to 2.1619 | met |
| railsw | railsw_settle | <= 100 ns | 65.707 | 65.707 | 58.297 | 53.36 | 61.516 | 71.708 | 62.818 | met |
| railsw | railsw_powerup_p | >= 1 flag | 1 | 1 | 1 | 1 | 1 | 1 | 1 | met |
| railsw | railsw_powerup_n | <= 0 flag | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| railsw | railsw_stress | <= 1.98 V | 1.62 | 1.62 | 1.62 | 1.62 | 1.62 | 1.98 | 1.98 | met |
| clkgen | clkgen_gap12 | >= 1 ns | 10.67 | 10.67 | 4.941 | 8.344 | 7.214 | 3.865 | 3.59 | met |
| clkgen | clkgen_gap21 | >= 1 ns | 5.878 | 5.878 | 3.41 | 4.484 | 5.045 | 3.267 | 2.25 | met |
| clkgen | clkgen_bbm | >= 1 ns | 11.514 | 11.514 | 6.32 | 9.052 | 9.129 | 5.035 | 3.94 | met |
| clkgen | clkgen_chop_follow | 4 edges | 4 | 4 | 4 | 4 | 4 | 4 | 4 | met |
| clkgen | clkgen_plates | <= 0.1 ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| clkgen | clkgen_plates_seen | >= 3.5 us | 3.7931 | 3.7931 | 3.8598 | 3.8243 | 3.8105 | 3.8712 | 3.9039 | met |
| clkgen | clkgen_rst_guard | >= 3 ns | 22.018 | 22.018 | 10.88 | 16.87 | 15.087 | 8.36 | 6.97 | met |
| seq_smoke | seq_smoke_read | 24 counts | 24 | 24 | 24 | 24 | 24 | 24 | 24 | met |
| seq_smoke | seq_smoke_gain | 4288 counts | 4288 | 4288 | 4288 | 4288 | 4288 | 4288 | 4288 | met |
| seq_smoke | seq_smoke_rail_loss | <= 0 flags | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| seq_smoke | seq_smoke_rail_hold | >= 1 flag | 1 | 1 | 1 | 1 | 1 | 1 | 1 | met |
| seq_smoke | seq_smoke_chop | 7.99 to 8.01 us | 8 | 8 | 8 | 8 | 8 | 8 | 8 | met |
| seq_smoke | seq_smoke_frame | 7.99 to 8.01 us | 8 | 8 | 8 | 8 | 8 | 8 | 8 | met |
| seq_smoke | seq_smoke_reset_cycles | >= 1 cycles | 1.9992 | 1.9992 | 1.9992 | 1.9992 | 1.9992 | 1.9992 | 1.9992 | met |

Every row of the table is met at the crossings. The pm_buffer, pm_ota, bias_startup, sink and
sink_step rows come from `signoff sim benches/crossings.toml BENCH --corner` with the six crossing
corners, and their ss_cold column from `signoff sim signoff/bafrailsense.toml BENCH --corner
ss_cold`, with VCM_OUT between VREFP and VREFN and the OTA's output sinks at L = 8 um. The rows
that hold both phases give the worse of the two, and ota_gain and ota_gbw come from phi2. With
VCM_OUT at 0.9 V the first OTA's output PMOS keeps less headroom at 1.62 V, and ota_gain at
ff_hot_low_vdd fell to 69.37 dB with the output sinks at L = 4 um; at L = 8 um it gives 70.36 dB.
The sarm and clkgen rows come from `signoff sim benches/crossings.toml sarm clkgen --corner` with
the seven corners above, run after brs_sarm and brs_dac took gates of their own and brs_clkgen its
run-gate multiplexer. The other rows come from `make crossings` with earlier versions of brs_ota
and brs_bias, which none of their benches holds.

## Benches

| Bench | Time a run at tt |
|---|---|
| sink (16 samples, two rails) | 3 s |
| sink_step (both rails) | 2.7 s |
| bias_startup | 1.3 s |
| pm_buffer (one phase and CHOP state) | 2.1 s user CPU; 13 runs a corner with the samples |
| pm_ota (both integrators, one phase; three runs a corner in sign-off) | 11 s, 9.9 s of it in six operating points that need gmin stepping (3900 iterations) |
| switch | 50 s |
| sarm | 8.4 s |
| clkgen (two state delays) | 46 s each, 3 s/us over its 10.5 us run at 20 ns steps plus a run at 0.5 ns steps |
| railok (8 samples, one at a time) | 6.3 s |
| railsw (both rails) | 20 s |
| seq_smoke | 39 s |

The whole-IP benches, timed from the run folders of the clean-clone CI run of fc1e397. The time is
the run's wall time with eight CI runs at a time, the stress pass of startup included.

| Whole-IP bench | Simulated | tt | ss_cold | ff_hot | In CI |
|---|---|---|---|---|---|
| chain | 170 us | 2132 s | 1981 s | 1773 s | yes |
| cal_step (front end, gear, reltol 3e-4) | 87 us | 825 s | 887 s | 697 s | yes |
| idle | 57 us | 536 s | | | yes, tt |
| startup, each order, gear, and the stress pass | 113 us | 2116 and 2286 s | 2172 and 2310 s | 2561 and 2737 s | yes |
| offset, each of 8 samples, short-hold build | 145.5 us | 867 to 1403 s | 1475 to 1834 s | 905 to 1497 s | yes |
| mod_offset, each of 8 samples, short-hold build | 33.5 us | 237 to 289 s | 252 to 291 s | 228 to 275 s | yes |
| chain_high | 170 us | 2163 s | | 2127 s | no, make chain-high |

The whole of .ci/run on a clean clone of fc1e397 with an empty HOME took 7835 s (131 minutes) on 8
cores and ended with SIGNOFF OPEN, spec 49 of 60 passed and every failure listed in
signoff/pending, faults 2 of 2. For its first 36 minutes the two chain_high runs above shared the
cores with it, and from 57 to 101 minutes six short profiles and four copies of offset runs with
other solver options (doc/notes/simulation_cost.rst), about 10000 CPU-seconds in all, so CI alone
would have taken about 110 minutes there. A second clean-clone run, of a3d4e14 (documents only
changed), with nothing else on the machine, took 6330 s (105.5 minutes) with the same figures. The landing CI of 43ecb24 took 6167 s, and two later
landings with the same whole-IP decks did not finish within 7200 s. Clean-clone runs of the same
decks had taken
11961 and 12234 s in sessions whose machine spent about twice the CPU time on each time point
(profile table below), and 5184 s for 4871e39 with the bench lengths of that commit.

## Simulation cost

Every transient bench powers up from 0 V with `uic` on its .tran line and uses KLU (`.options klu`),
so no operating point is computed and no latch starts where an operating point left it. Each
supply ramps through its source resistance (VDD 1 Ohm, VRAIL 50 mOhm, references 10 Ohm). The leaf
benches ramp in 0.2 to 2 us and start their stimulus once the supplies are up, except bias_startup,
whose row is timed from its 10 us ramp. The railok bench brings VDD up with the rail at 0 V and
starts the rail ramp at 10 us. The sink, pm_buffer and pm_ota benches compute operating points,
AC and noise as before, and KLU is never used with .noise. Both configurations set `xtrtol=7`
through [spice] init, because ngspice otherwise lowers trtol to 1 for the whole circuit as soon as
an XSPICE device (d_cosim) is present (doc/notes/simulation_cost.rst).

The whole-IP decks run as long as the sequence they contain, counted in 500 ns cycles from the
release of RST_N at 4 us, 1 us after both supplies reach their settings. The offset and mod_offset
decks run a short-hold build of brs_seq with a 4-cycle hold and a guard of one chop period
(build/rtl/seq_path_w8_short.spice, rtl/rtl.mk). chain, chain_high, idle, cal_step and startup keep
the product's hold and guard of 32 cycles each, because the chain at tt counted 163 ones with the
short-hold build against 164 with the product's sequence (doc/notes/simulation_cost.rst).

| Step | chain, chain_high | idle | offset | mod_offset |
|---|---|---|---|---|
| RST_N and RAIL_OK synchronised | 4 | 4 | 4 | 4 |
| hold | 32 | 32 | 4 | 4 |
| first FRAME after RUN (3 from brs_seq) | 6 | 6 | 6 | 6 |
| guard | 32 | 32 | 16 | 16 |
| from MRST | 256 and 2 of BIT latency | 32, two chop periods of current | 256, 16 chop periods | 32, n_periods = 2 chop periods |
| end of run | 170 us | 57 us | 145.5 us | 33.5 us |

The offset and mod_offset decks release RST_N at 3 us, so their windows open at 16.5 us.
The chain decks run the product build of brs_seq (build/rtl/seq_path_w17.spice), so the sink stays
off throughout. Each deck prints trst_us, trun_us, tguard_us (MRST falling as the guard starts),
tmrst_us (the MRST pulse that opens the window) and twin_end_us. A window that ends after the run
leaves its figures unprinted, so their rows fail. In the chain runs at every corner MRST opened the
window at 39.50 us and the window ended at 168.5 us, 1.5 us before the end of the run.

cal_step runs a build of brs_seq with windows of 32 cycles (build/rtl/seq_path_w5.spice): the hold,
the guard, the sink-off window, the guard with the sink on, and the sink-on window, which ends at
85.5 us in an 87 us run. It takes the sequence from MRST and SINK_EN after RUN. A build with windows
of 16 cycles first did not compile, because the saturation of the gain word in brs_seq selected a
bit range that is empty for such short windows; it now compares the shifted word with zero, and
cal_step keeps its 32-cycle windows. startup runs 90 us past the later rail's 90 % point, 113 us, and holds RST_N low until 1 us after
the later supply reaches its setting (doc/notes/sequencer_power_up_reset.rst).
The decks put 10 uF with 5 mOhm of ESR on the load end of the trace, as the load on this rail has.

`make profile` runs a bench through signoff, copies the deck that signoff leaves in its run folder,
stops the copy at FROM and ends it at TO, with ngspice's `rusage all` at both, and prints the cost
of the stretch between them (tcl/profile.tcl). A whole-IP deck is written by a short signoff run
(AT=tstop=1u), since its copy sets its own end.

| Figure | Meaning |
|---|---|
| cpu_s_per_us | transient analysis time (user CPU of the ngspice process, Icarus included) per simulated microsecond |
| accepted_per_cycle, rejected_per_cycle | time points per 500 ns clock cycle |
| newton_per_us | Newton iterations per simulated microsecond |

| Deck | Stretch | s/us | Accepted | Rejected | Newton/us | Run |
|---|---|---|---|---|---|---|
| chain at tt, this commit | 40 to 50 us, after MRST | 10.17 | 160.3 | 55.4 | 2145 | `make profile BENCH=chain CORNER=tt FROM=40u TO=50u AT=tstop=1u`, with a clean-clone CI run (8 or more ngspice runs) beside it |
| chain at ss_cold, this commit | 40 to 50 us | 10.64 | 155.4 | 47.2 | 1988 | the same with CORNER=ss_cold |
| chain at ff_hot, this commit | 40 to 50 us | 10.77 | 154.5 | 53.6 | 2027 | the same with CORNER=ff_hot |
| idle at tt, this commit | 40 to 50 us, after MRST | 9.46 | 160.7 | 56.0 | 2172 | `make profile BENCH=idle FROM=40u TO=50u AT=tstop=1u`, with a clean-clone CI run beside it |
| chain at tt, brs_clkgen of the commit before the cycle state moved, trtol lowered by d_cosim | 24 to 30 us | 53.3 | 607 | 245 | 7152 | `tclsh tcl/profile.tcl run -config benches/long.toml -bench chain -corner tt -from 24u -to 30u -out build/profile/chain -at tstop=1u`, with four to five other ngspice runs on the 8 cores |
| chain at tt, new brs_clkgen with its two L = 10 um devices, trtol lowered by d_cosim | 26 to 34 us | 18.6 | 482 | 191 | 5647 | `make profile BENCH=chain FROM=26u TO=34u CONFIG=benches/long.toml AT=tstop=1u`, three to four other runs |
| railsw, 3.0 V rail | 4 to 12 us | 0.85 | 1385 | 175 | 8904 | `make profile BENCH=railsw FROM=4u TO=12u AT=vrail=3.0` |

The whole IP now takes about 155 to 160 accepted time points a clock cycle against the 250 of its
budget, and 10.2 to 10.8 s of one core per simulated microsecond on a loaded machine against 10 s.
The railsw deck limits its step to 0.5 ns, hence its 1000 time points a cycle at least. The leaf
benches are given in seconds a run, and only the clkgen deck has a rusage rate.

The rows marked slower machine come from a session whose machine took about twice the time of the
other rows' machine for the same deck; their time points and Newton iterations a cycle, which do
not depend on the machine, match the other rows. The row marked fc1e397 ran the same deck at 7.00
s/us, nearer the 5.68 s/us of the earlier rows.

The decks that read microvolts integrate with gear (offset, mod_offset and cal_step), because the
trapezoidal rule rang on the reset edges and left the floating plates with charge that changed
from cycle to cycle. Gear at trtol 7 takes about 1.7 times the time points of the trapezoidal rule,
and faster settings left the offset deck's samples jumping by a millivolt
(doc/notes/offset_sampling.rst). cal_step also tightens reltol to 3e-4, which costs 1.7 times the
run time, to resolve 2 % of a 1.85 mV step. The offset deck therefore runs at 5.7 to 6.7 s/us
against its budget of 4, and cal_step takes about 430 time points a cycle. The startup deck integrates with
gear as well, because the trapezoidal rule stepped over latch edges and left stack nodes of
brs_clkgen volts beyond the supplies (doc/notes/run_gate_stack_node.rst). With the sequence now
running at every corner its runs take 1400 to 1560 s at tt and ss_cold, against 1043 to 1113 s
at tt with the trapezoidal rule. A copy of the deck at tt with the rail first, run by hand to
50 us with the stress pass, spent 336 s in the transient with 13888 accepted and 4741 rejected time
points. `make profile` of the gear deck at tt gave 12.54 s/us beside the CI run (profile table).
At ff_hot VDD is 1.98 V, above the 1.9 V level at which the stress pass writes a waveform, so about
920 of the 1461 node pairs are written. The report first bounds each written pair in one pass
(every 1 ns window holds a whole bin of 0.5 ns, whose lowest point bounds the window's minimum) and
computes the exact sustained level only from the highest bound down, until no bound left can reach
the worst found. On the ff_hot run with the rail first of an earlier clean-clone CI run, stopped
later, it printed the same figures as the exact report of that run (2.23215 V, xm156 of
brs_clkgen, d-s) in 15 minutes beside seven ngspice runs, where that run's exact report
had ended 36 minutes after its last waveform was written.

| Deck | Stretch | s/us | Accepted | Rejected | Newton/us | Run |
|---|---|---|---|---|---|---|
| offset at tt, short-hold build (sample 1), slower machine | 20 to 26 us, after MRST | 13.93 | 265.3 | 102.6 | 3182 | `make profile BENCH=offset FROM=20u TO=26u AT=tstop=1u`, one other run beside it |
| offset at tt, short-hold build (sample 1), fc1e397 | 20 to 26 us, after MRST | 7.00 | 263.6 | 99.5 | 3144 | the same, one other run beside it; eight copies of its deck run at once took 4.2 to 5.7 s/us over the same stretch |
| mod_offset at tt, short-hold build (sample 1), slower machine | 20 to 26 us | 15.73 | 292.1 | 114.2 | 3812 | `make profile BENCH=mod_offset FROM=20u TO=26u AT=tstop=1u`, beside the offset profile |
| offset at tt (mismatch sample 1) | 40 to 50 us, after MRST | 5.68 | 258.4 | 97.2 | 3051 | `make profile BENCH=offset FROM=40u TO=50u AT=tstop=1u`, with four to six other ngspice runs |
| offset at ss_cold | 40 to 50 us | 6.69 | 277.1 | 111.1 | 3580 | the same with CORNER=ss_cold, with a development run of the sign-off configuration beside it (8 to 11 runs) |
| offset at ff_hot | 40 to 50 us | 6.20 | 255.9 | 104.3 | 3100 | the same with CORNER=ff_hot, as loaded |
| mod_offset at tt (sample 1) | 40 to 50 us | 8.27 | 289.8 | 111.2 | 3833 | `make profile BENCH=mod_offset FROM=40u TO=50u AT=tstop=1u`, four to six other runs |
| mod_offset at ss_cold | 40 to 50 us | 9.26 | 297.6 | 122.0 | 4126 | the same with CORNER=ss_cold, beside the development run |
| mod_offset at ff_hot | 40 to 50 us | 8.49 | 281.2 | 109.5 | 3636 | the same with CORNER=ff_hot, beside the development run |
| startup at tt, rail first | 40 to 50 us | 7.29 | 159.8 | 56.2 | 2136 | `make profile BENCH=startup FROM=40u TO=50u AT="tstop=1u rail_first=1"`, four to six other runs |
| startup at ss_cold, rail first | 40 to 50 us | 3.98 | 95.5 | 27.6 | 1268 | the same with CORNER=ss_cold, beside the development run; FRAME never rises at this corner and order (see Results) |
| startup at ff_hot, rail first | 40 to 50 us | 6.45 | 156.3 | 54.8 | 2062 | the same with CORNER=ff_hot, beside the development run |
| startup at tt, VDD first, gear (the deck as it now stands) | 40 to 50 us | 12.54 | 278.9 | 114.7 | 3721 | `make profile BENCH=startup FROM=40u TO=50u AT=tstop=1u`, beside the clean-clone CI run of 4871e39 on all 8 cores |
| cal_step at tt | 40 to 50 us | 9.27 | 433.7 | 174.6 | 4733 | `make profile BENCH=cal_step FROM=40u TO=50u AT=tstop=1u`, beside the development run |
| cal_step at ss_cold | 40 to 50 us | 9.67 | 455.2 | 189.7 | 5202 | the same with CORNER=ss_cold |
| cal_step at ff_hot | 40 to 50 us | 8.24 | 405.7 | 160.0 | 4345 | the same with CORNER=ff_hot |

## Use

| Command | What it does |
|---|---|
| `make`, `make chain` | netlists every xschem leaf into build/xschem, compiles the sequencer for Icarus and runs the chain bench at tt, printing its figures |
| `make offset`, `make startup`, `make mod-offset` | one bench of the sign-off configuration at every corner its rows name |
| `make chain-high` | the chain at 60 mV from benches/long.toml, outside CI, at every corner |
| `make crossings` | every leaf bench at the crossing corners of benches/crossings.toml, outside CI (see Crossings) |
| `make sampler` | the sampler, buffer and clock generator at tt, printing the front-end gain |
| `make profile BENCH=name FROM=t1 TO=t2 [CORNER=tt] [CONFIG=...] [AT=name=value]` | runs the bench through signoff, then a copy of its deck that stops at FROM and ends at TO, and prints the cost of that stretch (see Simulation cost) |
| `make test` | runs the tcltest suites of the Tcl helpers in tcl/ |
| `make check` | builds, runs the tcltest suites and `signoff run` on every configuration in signoff/ |

The project needs `signoff`, the machine's sign-off command, together with xschem, ngspice and
the sky130A kit under PDK_ROOT, Icarus Verilog and tclsh 8.6 with tcltest. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which CI prints before the run.

## Documents

doc/design_review.rst holds the review findings with the run that covers each, and doc/notes/
holds a short note on each design failure met, with its cause and fix.
