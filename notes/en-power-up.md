# en at power-up: tune_ctrl's only reset

Seen: no document said when en may rise after the supply.  tune_ctrl is reset only by en low
(asynchronously); it has no power-on reset.  With en tied high, its flops start in whatever state
the supply leaves them in, and some states are never left while en stays high: phase 2'b11, and a
zero trial register in the search.  The lock bench starts from an operating point with en low and
raises en at 1 us, and the logic's Icarus bench also starts with en low, so neither covers a start
from the supply.
Cause: the bias block and the ladder take tens of microseconds to come up from a supply ramp.  The
powerup bench (dev, en held low to 30 us after a 100 ns ramp, every corner) shows this.  vbn, vcm
and vpreset come within 5 mV of their final values 13.6 to 19.5 us after the ramp.  vcm is the
midpoint of two 200 kOhm resistors on 2 pF.  Until it settles, every node's common mode swings
between about 0 and 2 V.  The slowest node is the ladder's common mode at ss_hot: it comes within
5 mV 24.8 us after the ramp.  A code search that runs in that time searches against a preset and a
master that are still moving.  The code is never searched again, so the error stays.
Fix: the circuit is unchanged.  The README's pin table and the datasheet's conditions now say
that en is the only reset: en must be low while the supply comes up, and may rise only once the
bias and the ladder have settled, at least 30 us after the supply reaches its level.  They also
say that tied high, the filter may never be tuned.  The 30 us is the powerup bench's (the lock
bench from a 100 ns supply ramp, en raised 30 us after it, 25 us run after en), kept as the
sign-off row powerup_lock.  A power-on reset or a stiffer vcm would shorten or remove the wait.
Both are circuit changes, and neither is made.
Run: powerup bench, dev, en at 30 us after the ramp's start.  Lock 10.2 / 13.2 / 10.1 / 10.8 us
(tt, ss_hot, ss_cold, ff_cold); codes 7 / 15 / 7 / 2 and vtune 1.571 / 1.413 / 1.412 / 1.664 V.
Those are the codes that the held benches searched from their settled start, and vtune is within
2 mV of the lock bench's (clean-clone CI of 5cf6693).
vtune moved less than 0.02 mV over the microsecond before en.  The bench as kept (en 30 us after
the ramp's end, 25 us after en), dev: lock 10.35 / 13.32 / 10.07 / 8.81 us.  In that run its
measures at the stop time failed ("out of interval": the stop time printed as a number fell past
the last point), and they now read 5 ns before it.  The row's figures are in the datasheet's run.
