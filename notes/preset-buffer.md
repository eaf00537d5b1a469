# The code search read its decisions off a sagging vpreset, and the fine loop was slow

Seen: first lock bench of the reworked loop at tt (dev run of this session): code 7, lock 31.5 us.
Each code change connects a finger line (about 3 pF of triode gates) to vtune, which the preset
switch holds at vpreset, a 72 kOhm string tap with 2 pF: vpreset fell to 1.131 V (1.296 nominal)
and took about 1 us to return, longer than a decision; three of four decisions read a G too small.
Then the fine loop moved vtune 90 mV (from 1.27 to 1.36 V) with a time constant near 5 us.
Cause: (1) the preset's source impedance; (2) each transfer moves vtune by Gm a T / (C_vti +
C_vtune) of its error (Gm 15 uS, a = the master's sample per volt of vtune, about 0.3 V/V at tt,
T = 1 us): about 0.2 a period with the triode gates' 12 pF or more; a whole finger step (the
search's last bit can leave one) is 90 mV of vtune at tt.
Fix so far: vpreset from a pMOS lvt source follower (50 uA, about 2 kOhm): the sag is 20 to 30 mV
and gone within 0.3 us; the follower's Vsg puts vpreset at 1.27 V tt, 1.19 ss_hot, 1.39 ss_cold,
1.37 ff_cold (bias op, dev runs build/dev_dbg4_*).  The loop integrator resets to vprl, 2.5 mV under
vpreset (6 mV biased the first decision at tt), which keeps the sign comparator off its threshold
at the operating point.  Hold capacitor 8.2 -> 2 pF: lock 30.5 -> 24.5 us at tt (code 7 both).
Open: the lock row (20 us).  Left: (a) with ion = 0 the loop amplifier's output is not held:
vti drifted 35 mV in the 4-clock hold on 2 pF (the fold and mirror branches part by about 140 nA);
(b) the sign comparator (1.25 uA tail) needs about 0.25 us, the whole hold; (c) the fine loop's
rate: Gm or the transfer's scheme must give at least 0.5 a period.
Run: lock bench at tt, dev runs of this session (lock_us 31.5 -> 30.5 -> 24.5).
