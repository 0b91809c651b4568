Offset at the sampling instant
==============================

The offset bench with mismatch gave 0.75 to 217.9 uV over 8 samples at tt, where the buffer's own
offset should have been chopped away. Copies of the offset deck, cut to 46 us (four chop periods)
and saving the buffer inputs, the top and bottom plates of pair A, VCM_IN, the reset and select
controls, the rail-switch gates and both sense lines, were run at tt with mismatch seeds 1 to 4.
Each was read cycle by cycle at the end of the select phase.

Three faults were found, one after the other.

The bench's sense line rang
---------------------------

The deck put the shunt's 0.5 nH between the shunt and the load node, where SNS_N is tapped, and the
load node held only the sink's drain and the sense line. That LC rang at GHz with almost no damping,
and each rail-switch edge left SNS_N ringing by +-1.5 mV, which the flying capacitors sampled. Any
load on this rail has its own decoupling, so the offset and sampler decks now put 10 uF with 5 mOhm
of ESR on the load node; the largest swing between the sense lines over a cycle then fell to 40 uV.

The plates moved while the resets still conducted
-------------------------------------------------

The rail plates changed about 1 ns after RSTA or RSTB fell. A rail switch turning off kicks its
bottom plate, and through the 10 pF the top plate moved by 75 mV while its reset switch still
conducted, so part of the kick went into VCM_IN (which jumped by 8 mV) and did not come back when the
other rail switch closed. The plate flip-flops of brs_clkgen are now clocked on e0 delayed by about
5 ns and decode the settled state, and the handover window is widened from about 7 to 14 ns, so
that the select still closes after the last plate has moved. The clkgen bench prints the time from
a reset control falling below 10 % to the first plate control moving (clkgen_rst_guard, at least
3 ns): 0.31 ns before the change, and 5.10 ns at tt, 8.20 ns at ss_cold and 4.21 ns at ff_hot after
it (`signoff sim signoff/bafrailsense.toml clkgen`).

The integrator rang on the reset edge
-------------------------------------

With both changes, seeds 2 and 3 held the same value on each pair from cycle to cycle, but seeds 1
and 4 still jumped between cycles, by up to 800 uV at the buffer inputs. The saved time points showed
why: the simulator crossed each reset edge in a single step of about 1 ns, the reset control then
rang from -0.08 to +0.07 V on the following points, and the charge left on the floating top plates
depended on where that step fell. The same seed 4 with `method=gear` gave -220 and -198 uV on the two
pairs in both chop phases over 22 us. The offset deck now uses gear integration.

The figures of the 8 samples after these changes are in the README, with the run that made them.

Integration with the present clock generator
--------------------------------------------

The offset deck costs 5.7 s of one core per simulated microsecond at tt against a budget of 4, so the
integration was checked again. Copies of the deck at tt with mismatch sample 4, cut to 60 us and
saving the buffer output and P1, were read at every P1 fall after the guard. The spread is the
largest change of the sample of one pair in one chop phase over 20 us, and the mean is that of the
buffer output over two chop periods from 39.5 us. They were run by hand with ngspice, one core
each, with four to seven other runs on the machine.

=====================  ==========  ==========  =========
Integration            CPU, 60 us  Spread      Mean
=====================  ==========  ==========  =========
gear, trtol 7          281 s       125 uV      313 uV
gear, trtol 3.5        316 s       49 uV       322 uV
gear, trtol 14         175 s       4.9 mV      326 uV
gear, trtol 20         141 s       2.4 mV      347 uV
trapezoidal            142 s       956 uV      420 uV
trapezoidal, xmu 0.4   148 s       1.1 mV      165 uV
=====================  ==========  ==========  =========

The gear runs at trtol 7 and 3.5 differ by 133 uV at most on a sample and by 9 uV on the mean at
the buffer output, which is 1 uV at the input against the offset row's 25 uV. Every faster setting
leaves the samples jumping by a millivolt, so the deck keeps gear at trtol 7. Its time points go
to the edges: about 75 a cycle within 20 ns of the rising CLK edge and 150 in the 40 ns of the
handover, where the phases, the level shifters of the rail switches, the 5 V plates and the
buffer's inputs move one after the other.

Where the offset is read
------------------------

A development run of the sign-off configuration with the present clock generator (`.ci/run` on a
clean clone of 91958d5, stopped once the offset, startup and cal_step runs had ended, schematic)
read the offset as the time average of the buffer output over the 16 chop periods and gave 25.4 to 37.1 uV at tt and 30.7 to 44.7 uV at ff_hot, but
4.5 to 14.6 uV at ss_cold. Between P1 falling and the end of the handover the output carries spikes
of about 1 mV, first the P1 edge kicking it through the sampling switches and then the pairs
changing over, and none of it reaches Cs1, whose charge is set as P1 falls. The nominal front gain
that refers the offset to the input is also defined on the value that phi1 leaves on Cs1. The deck
therefore reads the settled output 1 ns before each of the 256 P1 falls of the window and averages
those samples, and it prints the time average beside it as vos_avg_uv. A window with its 256th P1
fall outside its last cycle prints no figure.
