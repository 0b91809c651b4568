Sequencer never reset at power-up
=================================

In the startup bench at ss_cold with the rail first, FRAME never rose in the 113 us run. BIT went
high at 18.4 us and stayed there while the clock ran.

What was run
------------

A copy of the startup deck written by `signoff sim signoff/bafrailsense.toml startup --corner
ss_cold --at rail_first=1 --at tstop=1u`, run by hand to 30 us with the sequencer's lines, the
clocks and the first integrator saved, then again to 24 us with a build of brs_seq that prints its
reset and state registers at every clock and input edge.

- RST_N and RAIL_OK rose together with VDD, at 17.95 and 18.19 us, and the first clock edge came
  at 18.23 us. RUN, HOLD, MRST, FRAME and the three state lines stayed at 0 V to the end, where a
  reset sequencer holds HOLD and MRST high.
- In the sequencer the reset synchroniser and every register stayed unknown. The synchroniser
  shifted in ones from 18.56 us, so the internal reset rose from unknown to high without ever
  having been low, and the schedule never left its unknown state.

Cause
-----

The deck drove RST_N from a constant source through a kit buffer on VDD, so RST_N followed VDD
and the IP was never reset. The registers of brs_seq reset on the falling edge of RST_N or on a
clock edge while it is low. The bridge into the sequencer reads its inputs against half the final
VDD, so RST_N looked low for the first half of the ramp, and whether a clock edge fell inside that
stretch depended on the corner and the order. At ss_cold with the rail first none did. In silicon
a RST_N that follows VDD resets nothing at any corner, because brs_seq has no power-on reset of its
own.

Fix
---

The startup deck holds RST_N low until 1 us after the later supply reaches its setting, as a
board's reset supervisor does and as the other whole-IP decks do. The clock then runs for several
microseconds with RST_N low, so the sequencer starts from its reset state in either order and at
every corner. A system that ties RST_N to VDD needs a power-on reset, which the IP does not have.
