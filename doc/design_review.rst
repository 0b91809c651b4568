Design review
=============

Findings on the architecture, each with the run that covers it. The last column says whether that
run exists in the project now. R2 and R4 were replaced by R15 and R14, and R19 changed the unit
counts of R14. Figures in the last column come from `signoff run` or from development runs of
the same benches, on the schematics.

==== ======== ================================================================ ====================================================== ===================================================
Id   Severity Failing case                                                     Fix                                                    Run, and whether it exists
==== ======== ================================================================ ====================================================== ===================================================
R1   high     4 A at 125 C plus the 20 mA step is 55.9 mV, past 50 mV          modulator converts +-72 mV, stable to 60 mV             chain_high at every corner; not built
R2   high     unchopped first-integrator offset, about 0.15 mV at the input    replaced by R15 (no zero window)                       see R15
R3   high     clock edges at 1.98 V exceed the stress limit for picoseconds    stress counted over 1 ns, raw peak printed             startup, both orders at every corner, in CI; the
                                                                                                                                      row misses (P12)
R4   high     one-stage 2000:1 sink loads IREF with nanofarads                 replaced by R14; IREF now carries 20 pF and two gates  bias_startup at every corner; built, met
R5   high     rail ramp charge drives VCM_IN to the junction clamp             plates held at VSS while reset and 32 cycles after     startup, VDD first at every corner, in CI
R6   medium   a 2.7 V rail trip misses a 3.0 V rail at -40 C                   trips near 2.2 V and 1.9 V                             railok, 8 samples, every corner; built, met
R7   high     1.8 V transmission gates do not conduct near 0.9 V at ss_cold    native or low-threshold switches                       switch bench at ss_cold; built, met
R8   medium   error budget per temperature exceeded 2 %                        per-temperature budget, accumulated GAIN               model at -40 C with swept loads; not built
R9   medium   5 pF plates and 30 nV/rtHz give 0.18 % on GAIN                   10 pF plates, buffer below 20 nV/rtHz                  pm_buffer .noise; built, met at 18.5 nV/rtHz
R10  medium   buffer raw offset square wave exceeds the stable range           raw offset below 0.33 mV at 1 sigma                    pm_buffer with 8 samples; built, met at 0.29 mV
R11  high     whole-IP runs with a synthesised sequencer exceed CI time        d_cosim in transients, timed benches                   times in the README; whole-IP runs outside CI
R12  medium   RAIL_OK dip in the sink-on window still gives a valid GAIN       RAIL_OK falling aborts a calibration                   sequencer bench; not built
R13  high     a zero window at start-up held BIT at 0.50 for 65 ms at 20 mV    no zero window; t_valid on the shunt voltage           startup with brs_seq at every corner, in CI; valid
                                                                                                                                      in 20.50 to 21.00 us in both orders (P15)
R14  high     a sink 0.95 % off passes its row and reads 2.3 % off             resistor-ratio sink held by an amplifier, 0.3 % row    sink_ratio, 16 samples, every corner; built, met
R15  high     first-integrator flicker noise differs between the two windows   first OTA chopped inside its integrator                mod_offset with 8 samples at every corner, in CI
                                                                                                                                      (P13); pm_ota .noise prints the OTA's density; the
                                                                                                                                      model's noise estimate not built
R16  high     no transistor run above 20 mV, compression at 56 mV unseen       chain_high at 60 mV, model takes two transfer points   chain_high; not built
R17  high     losing the rail with both flags high leaves a frozen reading     RAIL_OK falling clears both flags, recalibrates        sequencer bench cases; not built
R18  high     first-cut sink gave 15.07 mA at a 3.0 V rail                     regulated resistor-ratio sink, gate drive from rail    sink at both rails; built, met
R19  high     1.0 V on Rs with bodies at VSS leaves the sink short at ss_cold  0.5 V on Rs, bodies on their own sources               sink at ss_cold and 3.0 V with gate voltages; met
R20  high     cascode substrate current, 1.4 to 1.7 % at 5.5 V, bypasses Rs    bodies on sources return it through Rs                 sink at 5.5 V printing isub_ua; built, met
R21  high     a plain count difference errs by 2 counts in GAIN                accumulated running count, 8 fraction bits             sequencer bench with a known bitstream; not built
R22  medium   three chopped residues and the modulator input add to 17 uV      5.8 uV a residue, 5 uV at the modulator input          mod_offset with 8 samples at every corner, in CI;
                                                                                                                                      misses at every corner (P13)
R23  high     chain deck at 31 s of one core per simulated us, about 600       cycle state in brs_seq, brs_clkgen timing only in 156  chain profiled at every corner: 10.2 to 10.8 s/us,
              time points a cycle; no whole-IP row fits in CI                  transistors of its own; xtrtol keeps trtol at 7        155 to 160 points a cycle; CI time in the README
R24  high     every whole-IP operating point fails and falls back to a slow    every transient deck powers up from 0 V with uic and   the decks themselves; built
              transient one that leaves latches metastable                     KLU, supplies ramping through their source resistance
R25  high     kit cells in brs_clkgen: a nand2 stack node at 3.04 V, kit flip- brs_clkgen from gates of its own with junction areas,  clkgen at every corner, met; startup at every
              flops flipping between clock edges                               no counter                                             corner in both orders, in CI; the stress row misses
                                                                                                                                      (P12)
R26  high     bench lengths ended before their windows                         lengths from each deck's sequence; times of MRST and   each deck prints them; a cut window leaves its
                                                                               the window's end printed                               figures out, so the row fails; built, in CI
R27  high     a 70 us startup run cannot show a valid bitstream 50 us after    startup runs 90 us past the later rail's 90 % point    startup in both orders at every corner, in CI
              the later rail
R28  high     with mod_offset and chain_high outside CI, 72 uV from the first  mod_offset and chain_high in CI where the CI time      mod_offset in CI with 8 samples at every corner;
              integrator's switches and DAC passes every CI row                allows, the model's 60 mV transfer from block runs     chain_high a make target, because with startup
                                                                                                                                      integrating with gear CI leaves under 20 minutes of
                                                                                                                                      margin; its results in the README
R29  high     device evaluation alone fills 10 s per us at 887 transistors;    idle keeps brs_seq in d_cosim; the logic's current     idle in CI with d_cosim; the logic's own current
              an idle bench with brs_seq as kit cells costs 65 CPU-minutes     added from its gate-level netlist once synthesised     waits for the flow
R30  high     front gain 8.93 at tt and 9.41 at ss_cold: plate-to-gate charge  front gain within 1.5 % of nominal at every corner     front_gain, a project row on cal_step at every
              sharing does not track over process and temperature                                                                     corner, in CI (9.0423 to 9.3177): 9.179, 9.230 and
                                                                                                                                      9.122, met (clean-clone CI run of fc1e397)
==== ======== ================================================================ ====================================================== ===================================================

The sink bench prints the substrate current of both 5 V devices. It is largest at ss_cold with a
5.5 V rail, 112 to 132 uA over 16 samples (0.6 % of ISNK), and ISNK there still reads 19.999 to
20.043 mA (`signoff sim` of the sink bench, schematic), so the current returns through Rs.

Findings from the project's own runs
------------------------------------

==== ======== ================================================================ ====================================================== ===================================================
Id   Severity Failing case                                                     Fix                                                    Run, and whether it exists
==== ======== ================================================================ ====================================================== ===================================================
P1   high     rail-plate flip-flops raced the pair state, pair B never sampled plate states decoded from the state and registered     clkgen_plates at every corner, and a planted fault
              and the front end passed 0.33 of the sense voltage               after it settles (see P5)                              inverting the plate CHOP decode; built, met
P2   high     5.13 V drain to body on a 1.8 V PMOS of brs_railok, rail first   one device in each current source, no floating nodes   startup, both orders at tt; run, the railok stack no
                                                                                                                                      longer appears (see P7)
P3   high     first integrator lost 11.6 % of its state at each chop edge,     input chopper turns on the fall of P2, while the       mod_offset at tt; deck built, outside CI
              31.7 uV at the sense input with the input shorted                summing nodes sit at virtual ground
P4   high     offset bench: 0.5 nH between shunt and SNS_N tap rang at GHz     10 uF with 5 mOhm ESR on the load node, as any load    offset deck with 8 samples; outside CI, run at tt
              with no damping, +-1.5 mV on SNS_N sampled by the plates         on this rail has
P5   high     rail plates moved 0.3 ns after the top-plate resets opened; the  plate flip-flops clocked 5 ns after the state edge,    clkgen_rst_guard at every corner (at least 3 ns);
              kick passed through the resets into VCM_IN                       handover window widened to 14 ns                       built, met
P6   high     trapezoidal integration crossed each reset edge in one 1 ns      gear integration in the offset and mod_offset decks    offset, 8 samples at tt; outside CI
              step and rang; top-plate charge changed by up to 800 uV a cycle
P7   high     3.04 V gate to source in the kit nand2 x16 of brs_clkgen: the    not resolved; the kit's cell netlists carry no         startup, both orders at tt; row open
              kit netlist leaves its stack node without junction capacitance   junction areas (doc/notes/kit_cell_stack_node.rst)
P8   medium   RAIL_OK rises to 1.34 V for about 0.5 us while VDD ramps with    none yet; brs_seq needs 32 cycles of RAIL_OK before    railok deck prints rail_ok_powerup_v at every
              the rail absent (1.22 V at ss_cold, 1.04 V at ff_hot)            RUN, so no run started from it                         corner; not resolved
P9   high     run-detect node of brs_clkgen: the node between two L = 10 um    one PMOS of L = 8 um, no internal node                 clkgen at every corner with both state delays,
              PMOS swung to -20.7 V and 25 V, 18.2 V of startup stress                                                                met; startup not rerun since
P10  high     d_cosim made ngspice lower trtol to 1 for the whole circuit,     xtrtol=7 in both configurations                        chain at every corner with it, met; profiles in the
              480 accepted time points a cycle                                                                                        README
P11  high     cal_step missed at every corner (-62 %, +49.5 %, -2.75 %): the   the deck holds the front end, sink, bias, clocks and   cal_step in CI at every corner; +0.25 % at tt in a
              whole-IP deck let the modulator kick the buffer through Cs1 by a sequencer with Cs1 dumping on a fixed virtual ground,  development run (+0.17 % at reltol 1e-4)
              bit-dependent charge, and at reltol 1e-3 the settled samples     gear at reltol 3e-4
              moved by 0.1 mV with the operating point
P12  high     3.73 V drain to source on a series PMOS of the run NOR in        run gate as a multiplexer with no stack node; gear     startup in CI in both orders at every corner:
              brs_clkgen, rail first at tt, as the state latches turn: the     integration in the startup deck; gates of our own with 2.17 V at tt, up to 2.12 V at ss_cold and 2.23 V at
              trapezoidal rule at trtol 7 steps 0.83 ns over the edge and      junction areas in brs_sarm and brs_dac                 ff_hot, on stack nodes of gates with junction
              leaves the stack node at -1.92 V                                                                                        areas; open
P13  high     mod_offset with mismatch: 28.4, 40.8, 14.9 and 26.1 uV at tt on  cause: the threshold spread of the first integrator's  mod_offset at every corner with 8 samples, in CI;
              samples 4, 6, 7 and 8, up to 19.6 uV at ss_cold and 53.6 uV at   top-plate switches, outside every chopper; three       open after three attempts
              ff_hot, and figures that move by up to 7.5 uV between one chop   attempts chopping those branches were run and not kept
              period and two                                                   (doc/notes/modulator_offset.rst)
P14  medium   offset read as the time average of the buffer output gave 25 to  the deck reads the settled output 1 ns before each P1  offset at every corner with 8 samples, in CI
              45 uV at tt and ff_hot, against 0.1 to 6 uV in the settled       fall, where the front gain is defined, and prints the
              output: the average holds the handover spikes after P1 opens,    time average beside it
              which Cs1 never samples
P15  high     at ss_cold with the rail first the sequencer never raises FRAME  the deck's RST_N followed VDD and never reset brs_seq; startup at every corner in both orders, in CI:
              in 113 us, so no valid bitstream is shown                        it is now held low until 1 us after the later supply   valid in 20.50 to 21.00 us, met
                                                                               (doc/notes/sequencer_power_up_reset.rst)
P16  high     chain_high at 60 mV: the integrators swing past 0.3 to 1.5 V at  larger Cint1, Cs2 and Cint2 (not kept); the first      chain_high at every corner, a make target; open
              tt and ff_hot (first cut 0.385 to 1.564 V and 0.353 to 1.530 V   OTA's output chopper moved inside its Miller loop, so  after three attempts
              at tt, 0.242 to 1.765 V and 0.138 to 1.837 V at ff_hot)          its outputs never swap (kept); neither brings the      (doc/notes/integrator_swing.rst)
                                                                               swing within the rows
P17  high     common-mode margin of the first OTA 54.5 degrees at ss with low  common-mode bypass capacitors 8 x 8 um                 make crossings, pm_ota at the six crossing corners:
              passives, 125 C and 1.62 V: the sense resistors' parasitic                                                              57.9 degrees at worst
              capacitance at MID
P18  medium   first OTA gain-bandwidth 14.24 MHz at ff_hot against 15 MHz: its Miller capacitors 26 um and the chopper between the    pm_ota at every corner, in CI: 15.6 MHz at ff_hot,
              weak-inversion input pair loses gm as 1/T                        stages                                                 15.5 MHz at worst over the crossings
P19  high     buffer common-mode margin 26.0 deg at ss_cold: the starved       VCM_OUT divider moved from VDD and VSS onto VREFP and  pm_buffer, both phases and CHOP states, in CI: 61.8
              feedback tail couples into IBN at the 0.81 V common mode         VREFN (0.90 V at every supply); OTA output sinks at    deg at ss_cold, 58.9 deg over the crossings; pm_ota
                                                                               L = 8 um keep ota_gain at 1.62 V                       70.36 dB at ff_hot_low_vdd
                                                                               (doc/notes/buffer_common_mode.rst)
P20  low      README named no ADC reference, which every %FS figure assumes,   README gives 1.40 and 0.40 V, rising with or after VDD none, documents only
              nor its power-up order: VREFP ahead of VDD feeds VDD through the
              DAC wells
P21  high     first and second OTA 50.6 and 53.9 degrees at ss_cold in phi1,   nulling resistor L = 25 um, Miller capacitors 28 um,   pm_ota, both OTAs and phases, every corner, in CI:
              where Cint alone closes each loop                                sinks 4.5 units                                        66.9 degrees at worst
==== ======== ================================================================ ====================================================== ===================================================
