Whole-IP benches after the power-up change
==========================================

Sense voltage of the chain bench
--------------------------------

The first chain runs with `uic` read 164, 163 and 164 ones at tt, ss_cold and ff_hot, and the
typical one missed mean_20mv_tt at 1.58 %FS. The deck's sense voltage was 19.46 mV at tt, not
20 mV. Its shunt carried tc1 without tnom, so ngspice took 10 mOhm at 27 C while the load current
assumed 25 C, and the load scaled its current with the rail after the rail's 50 mOhm source
resistance, which drops 0.1 V at 2 A. The shunt is now a model with tnom = 25, and the load scales
with the rail source. The chain, chain_high, idle, cal_step and startup decks share both lines.

Front gain and Cs1
------------------

With the new clock generator the sampler deck gave a front gain of 9.18 at tt, against 8.93 with the
old one. Cs1 of the first integrator is now 21 um square, so Cs1 / Cdac1 = 1.515 and the product
stays at 13.9 (benches/nominal.spice). The chain then read 163, 163 and 162 ones at 20.000 mV
(-0.625, -0.625 and -1.75 %FS, `signoff sim signoff/bafrailsense.toml chain`, schematic).

Load decoupling
---------------

The offset and sampler decks already put 10 uF with 5 mOhm of ESR on the load end of the trace,
because the 0.5 nH rang at GHz after each rail switch edge. The whole-IP decks had no such load.
They now have it, as a load on this rail would.

Calibration step
----------------

cal_step first read the step from the time average of the buffer output, handover spikes
included, and gave 50.8 % at tt. Reading the 16 samples that phi1 leaves on Cs1 gave 43.5 %. With
the load decoupling and the run-detect change of brs_clkgen the figures became -62.0 %, +49.5 % and
-2.75 % at tt, ss_cold and ff_hot (first recorded attempt). The sense step was right (201.8 uV at
tt), and so was the front gain (9.14, 9.31, 9.08), but the mean of one chop period at the buffer
output moved by about 1 mV from one period to the next, as much as the step itself.

The deck then ran the whole IP, so the modulator's first integrator loaded the buffer. Cs1 comes
back from the integrator with a charge that depends on the bit, and the kick it gives the buffer at
the start of phi1 is not settled by its end. The architecture's cal_step bench holds the front end,
the sink, the bias, the clocks and the sequencer, so the deck now loads the buffer with Cs1 and its
switches dumping on a fixed 0.9 V virtual ground, as the offset deck does, and uses gear
integration for the same reason as that deck. The mean of each chop period then repeated within
2 uV at the buffer output, but the step read +5.35 % at tt (second attempt).

The settled samples of a window, eight cycles in each chop phase, gave a step of 2.125 mV at the
buffer output for 201.8 uV at the input, where the front gain of 9.18 gives 1.853 mV. The same
deck at 20.2 mV read -0.69 %, and the settled sample with the sink on at 20 mV and the one with the
sink off at 20.2 mV differed by 0.115 mV for the same sense voltage, so the transfer moved with the
operating point by more than 2 % of the step. That is the simulator's tolerance. At reltol = 3e-4
the deck gave +0.25 % at tt, and at 1e-4 it gave +0.17 % at 20 mV and +0.17 % at 20.2 mV, with the
front gain at 9.18 in both (`signoff sim signoff/bafrailsense.toml cal_step --corner tt`, with
`--at vsense=20.2m` for the second, schematic). The deck now sets reltol = 3e-4 (third attempt),
which costs 1.7 times the run time of the default.

Sequencer builds with short windows
-----------------------------------

brs_seq did not elaborate with 16-cycle windows (WIN_LOG2 = 4), because the saturation of the gain
word selected the bits above 17 of a word only 18 bits wide. It now compares the shifted word with
zero, which is the same test for every width; seq_smoke still meets its rows.

Startup stress on stack nodes
-----------------------------

The startup bench gave 3.73 V from drain to source of M78 of brs_clkgen at tt with the rail first.
M78 and M79 were the series PMOS of the NOR that made run_ln, and the node between them was held
only by the two devices. As the state latches turned from pair A to pair B, the deck's trapezoidal
rule at trtol 7 crossed the edge in 0.83 ns steps and left that node at -1.92 V, where it stayed
for tens of nanoseconds. Copies of the same deck run by hand with trtol 1 or with gear integration
kept the node at 0.64 V and 0.62 V at lowest, so the excursion was the simulator's
(doc/notes/run_gate_stack_node.rst). At ss_cold and ff_hot the worst device was X0 of the kit nor2
in the brs_sarm latch (7.10 V and 4.64 V with VDD first, clean-clone CI run of 1833a2e), whose
kit netlist carries no junction areas (doc/notes/kit_cell_stack_node.rst).

Three changes followed. run_ln is a multiplexer on the pair latches with no stack node, the latch
of brs_sarm and the selects of brs_dac are gates of the project's own with junction areas in place
of the kit nor2 and nand2, and the startup deck integrates with gear. The sarm bench keeps its rows
with the new gates (0.64, 1.13 and 0.57 ns decisions at tt, ss_cold and ff_hot, `signoff sim
signoff/bafrailsense.toml sarm`, schematic).

The row still misses. What remains is the stack nodes of gates with junction areas, which the
falling gate of the second series device to turn off carries 0.2 to 0.4 V beyond the supply, where
only the subthreshold current of the off devices brings them back over tens of nanoseconds. The
worst at tt are the series NMOS of the rail plate drivers of brs_clkgen (BP_P_n1, AP_P_n1,
AN_P_n1, BN_P_n1), their series PMOS (BN_N_p2, BP_N_p2), P1_p2, rhold_p1 and run_in_n_p1, and the
PMOS stack nodes of the comparator latch (outp_n1, outn_n1). A copy of the deck run to 50 us at tt
with the rail first held BP_P_n1 at -0.34 to -0.37 V for 7 ns before BP_P rose, with time steps
of 0.1 ns or less, so the figure is not an integration error. Meeting the row needs gates whose
internal nodes are always driven, as the run gate now is.

The startup bench with the three changes (`signoff sim signoff/bafrailsense.toml startup --corner X
--at rail_first=0|1`, schematic) gave the figures below. The ff_hot figure with VDD first was read
from the run's peaks file and the waveforms of its five highest pairs with the same 1 ns window,
because the stress report had not finished when this was written. The same reading of the run
with the rail first gave 2.233 V, and its report 2.2325 V.

=======  ===========  ==========  =======================================  ==========
Corner   Order        v18_max_v   Device and node pair                     t_valid_us
=======  ===========  ==========  =======================================  ==========
tt       rail first   2.17 V      M156 of brs_clkgen, BN_P to BN_P_n1      21.00
tt       VDD first    2.17 V      M150 of brs_clkgen, BP_P to BP_P_n1      20.50
ss_cold  rail first   2.08 V      M5 of brs_clkgen, P1 to P1_p2            21.00
ss_cold  VDD first    2.12 V      M17 of brs_sarm, OUTN to outn_n1         20.51
ff_hot   rail first   2.23 V      M144 of brs_clkgen, AN_P to AN_P_n1      21.00
ff_hot   VDD first    2.23 V      BN_P to BN_P_n1 of brs_clkgen and the    20.50
                                  other three rail plate drivers
=======  ===========  ==========  =======================================  ==========
