# The lock started from a code step, not at rest

Seen: in a dev deck of the tuning loop at tt (the master, the loop OTA, the co-simulated logic and
the finger line's 3 pF), vtune fell from 1.296 V (vpreset) to 1.03 V within 10 ns of the start and
was still 0.15 V low and rising when en rose at 1 us; the whole circuit did the same.
Cause: the operating point is taken with the co-simulated logic's outputs at 0, which was code 000,
all fingers off.  At the first step the logic sent the middle code 100; finger line vtc2, at 0 V
with its gates, was switched onto vtune and shared its charge.  vpreset, a tap of a resistor
string, then took microseconds to pull the preset back.
Fix: the top code bit is sent inverted and its finger driver inverts (tune_ctrl: vtc = code ^ 100;
hound_ladder: finger_mux 2 with its enables swapped), so the logic's all-zero output is the middle
code and the operating point is the reset state.
Run: the same dev deck: vtune 1.2956 V from 0 to 1 us, unchanged to 0.1 mV; then the lock bench.
