Stress on the inner node of a kit nand2
=======================================

The startup bench's stress helper found 2.89 V from gate to source of an NMOS in the kit
sky130_fd_sc_hd__nand2_1 x16 of brs_clkgen (inputs p2f and p2wide_n, output steady), on the node
between its two series NMOS (a_113_47#), which sat 1.1 V above VDD.

What was run
------------

The clkgen bench deck at tt (`signoff sim signoff/bafrailsense.toml clkgen --corner tt`, then its
run.sp with that node saved, 4 us):

- With ngspice's default trapezoidal integration the inner node jumps to 5.13 V within 0.5 ns at
  0.765 us, when B (p2wide_n) falls while A (p2f) is high, and stays there until A falls. Its
  maximum over 10 us is 5.35 V. The output node rings by +-0.1 V from one time point to the next
  at the same moment, the signature of trapezoidal ringing.
- With `method=gear` on the same deck the node settles at 2.00 V, 0.2 V above VDD, in the same
  event, and repeats it every second cycle.
- With the two inputs swapped (p2wide_n on A, p2f on B) the node stays within -0.34 to 1.48 V
  with gear and -0.43 to 1.72 V with trapezoidal integration; the excursion moves below ground
  instead.

Cause
-----

The kit's cell netlists (libs.ref/sky130_fd_sc_hd/spice) give no source and drain areas, so the
node between two series devices has no junction capacitance, only the devices' intrinsic and
overlap charges. When the lower device turns off, that charge alone sets the node's voltage, and
the integrator's error on so small a capacitance is large. The drawn cell has diffusion there. No
device path in the circuit can lift the node above VDD, and the physical channel charge of the
lower NMOS, released as it turns off, would pull the node down, not up.

Not resolved
------------

The 1.8 V stress row is judged on the kit's netlists as they are, so the row stays open in
signoff/pending with this cause. Swapping the inputs moves the excursion rather than removing it,
so x16 is unchanged. The drawn core will be simulated from extraction; the kit cells in brs_clkgen
are not part of it.

Comparator latch and DAC selects
--------------------------------

brs_clkgen was later rebuilt from gates of its own, but the latch of brs_sarm (two kit nor2) and
the selects of brs_dac (two kit nand2) kept the same unloaded stack nodes. The startup bench found
7.10 V at ss_cold with VDD first on X0 of a latch nor2. Both cells now use gates of their own with
the kit cell's device sizes and input order (PMOS of 1 um on the high-threshold model, NMOS of
0.65 um) and junction areas from the kit xschem symbols. The inverters stay kit cells, since they
have no stack node.
