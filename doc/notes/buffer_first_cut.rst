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
