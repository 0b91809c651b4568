Buffer first cut
================

Five failures were met while the first brs_fdda was brought up on its pm_buffer bench.

The fold sources were first drawn in pfet_01v8, whose threshold of 1.2 to 1.3 V at 10 uA left no
room for the cascode bias and the CMFB loads. The cascodes and CMFB devices are now
pfet_01v8_lvt, and only the matched fold sources stay pfet_01v8.

Mirrors of L = 8 um against an L = 2 um diode gave 20 to 40 % ratio error and collapsed the first
stage. Every mirror from IBN now uses the same L = 8 um unit.

The operating point had latched states with both outputs at a rail, because the feedback pair turns
off when the output common mode falls. A detector on the divider midpoint now pulls the
first-stage outputs down while MID sits below about 0.5 V, and the CMFB acts on the pair tails.
The bench still notes that its operating point converged through ngspice's transient fallback.

The first CMFB acted on the large fold-source gates, which put a pole at 2.3 MHz in the
common-mode loop (12.5 degrees of margin) and left 44 mV of common-mode error. The CMFB now
steers a small share of each tail, and the common-mode margin is 68.8 degrees or more.

The .noise run saved nothing while a .save list was active. The bench deletes the saved vectors
before the noise run.

The first cut then missed two of its own rows: 0.37 to 0.40 mV of raw offset at 1 sigma against
0.33 mV, and 20.9 nV/rtHz at tt and 27.1 at ff_hot against 20. The pair current was doubled to
about 42 uA a device, the pair devices became W = 260 um, L = 1.5 um (deeper in weak inversion at
the same input capacitance), and the fold sources grew to W = 216 um, L = 8 um so that their share
of the offset fell to about a third. The references were cut to 5 uA to stay within the 300 uA
budget. With 80 uA tails the operating point found a new latched state, with MID low and the
feedback tail out of saturation, so the MID detector now trips near 0.8 V. The larger tail gates
put a pole on IBN that cut the common-mode margin to 56 degrees, and a 22 pF gate capacitor on
IBN moved it down and restored 67 degrees. The rows now read 0.285 mV and 18.5 nV/rtHz at worst
(`signoff run`, schematic).
