Whole-IP runs
=============

With brs_dff in place the clock generator runs with free time steps, and the modulator with
brs_clkgen phases converts correctly. Its bench (development runs of benches/modulator.sp, schematic, with a
20 ns step limit at tt) gave 164 ones of 256 at 20 mV, against 163.56 ideal (+0.55 % FS), and 235
at 60 mV, against 234.67 (+0.38 % FS). The input-branch shortfall of 2.9 % and 6.4 % seen earlier
with ideal pulse phases did not appear. The pulse-phase deck was not rerun, so its cause is not
known. At 60 mV the second integrator reached 0.001 V and 1.80 V, far outside the 0.45 to 1.35 V
that its capacitors were sized for, which the chain_high run must still examine.

The whole IP remains slow to simulate. A 10 us profile of the idle bench at tt counted 5144
accepted and 2217 rejected time points and 47239 Newton iterations (15000 of them in the operating
point), and took 451 s with seven other runs on the machine. Most of the load time goes into the
1400 transistors, 663 of them in brs_clkgen and 437 in brs_modulator. The idle bench (80 us) took
66 minutes, and four 200 us chain runs did not finish within their 150-minute limit, all with the
machine loaded. The
chain, offset and startup benches are therefore make targets in benches/long.toml, and only the
idle bench, cut to 50 us, runs in CI.

The startup deck needs the stress fragment for the netlist that signoff writes, which exists only
once ngspice runs. The deck generates it with a shell command after the transient and reads it with
`source`, which loads the fragment as a control script while the transient's vectors stay current.

The first completed whole-IP runs found two faults, both still open. In the startup bench at tt
with the rail first, the stress pass found 5.13 V from drain to body of M3 in brs_railok, a
pfet_01v8 in the rail divider whose body sits on VDD, at 18.8 us, while VDD was still off. The
divider needs devices rated for the rail, or a body that follows the rail. In the same run the
64-cycle means of the bitstream stayed near 0.52 at 20 mV, against 0.639, so t_valid was never
reached. The sampler deck at tt then showed why: the buffer inputs carry only 0.33 of the sense
voltage and the buffer output 3.30 times it, where earlier runs with the kit flip-flops and the
weak VCM_IN saw 0.64 to 0.96 at the inputs. The clkgen bench keeps 6.6 ns between the select and
reset controls of a pair, so they do not overlap, and the cause is not found yet.

The startup deck's first run lost its sense-voltage measure, because ngspice read
`v(sns_p, sns_n)` with a space after the comma as two tokens and the meas failed, which left the
ideal mean and t_valid without a value. The chain and startup decks now write `v(sns_p,sns_n)`.
The t_valid figure above comes from running tcl/tvalid.tcl by hand on that run's startup.txt with
the ideal mean of 0.639 at 20 mV.

ngspice's KLU solver (`.options klu`) ran the sampler deck 1.4 times faster than the default
solver in one development pair of runs at tt (151 s against 212 s for 12 us). On the whole IP it
found no operating point with the default stepping. With gminsteps and srcsteps raised to 200 one
chain run started, but after the rail detector changed, the chain and idle decks again failed their
operating point, so the benches keep the default solver.

The first startup runs also lost their sense-voltage measure a second time, because ngspice's meas
does not accept a differential v(a,b) at all. The decks now take the difference in a let vector
first.
