Modulator first cut
===================

brs_modulator is a Boser-Wooley loop with Cs1 = 0.985 pF, Cdac1 = 0.593 pF (Cs1 / Cdac1 = 1.661)
and Cint1 = 1.946 pF, and Cs2 / Cdac2 equal to Cint1 / Cdac1, so both integrator gains are 0.5.
The comparator fires on the rising CLK edge while phi2 still holds, and BIT is registered on the
rising edge of phi1, about 4 ns later. A flip-flop on CLK itself would register the previous
decision, because phi2 ends right after CLK rises. CHOP is registered on phi1 inside the
modulator, because the clock generator changes it at the start of phi2, when the first integrator
moves charge.

Only a run with ideal pulse phases in place of brs_clkgen has been completed (a development deck,
not in the project). At 20 mV its first 19 bits match an ideal loop and it gives 48 ones in 76
cycles, as the ideal loop does. At 60 mV it gives 229 ones in 256 cycles against 233 for the ideal
loop (-6.0 % FS), with the first integrator between 0.443 and 1.443 V. The DAC branch transfers
exactly the charge expected, but the input branch transfers 2.9 % too little at 20 mV and 6.4 % too
little at 60 mV. The cause is not found yet; headroom of the first OTA near its 1.44 V peak and
charge lost at the summing node are the candidates.

The modulator and mod_offset benches, which take their phases from brs_clkgen, did not finish at
tt within 60 minutes. brs_clkgen must run with time steps of 0.5 ns or less, and with it the
modulator simulates at about 35 s per microsecond, against about 3.2 s per microsecond with pulse
phases. A whole-IP run of 256 cycles therefore takes well over an hour a corner, so neither bench
is in the sign-off configuration yet.

One count in 256 is 563 uV at the sense input, so the count alone cannot resolve the 5 uV of the
mod_offset row. The mod_offset bench also prints vos_fine_uv, which adds the change of the first
integrator's differential output over the window, divided by 256 x Cs1 / Cint1 and referred to the
sense input. Both samples are taken late in phi1 in the same chop state, so the quantization
residue and the first OTA's offset drop out.
