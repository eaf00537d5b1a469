# The model bench's DC sweep took most of its time

Seen: the model bench at tt (signoff sim, beside the sign-off's own runs) had its AC files after
10 minutes, then spent 26 minutes on 87 of the 121 points of its DC sweep: at every point the log
has "source stepping failed" and a transient operating point.  With 20 mV steps (31 points) the
bench still took 806 s at tt (signoff sim on 5e25272, 8 runs at once), most of it in the sweep.
Cause: the master's ideal integrator (100 uA/V into 20 pF, and 1 GOhm to 1.3 V) is, at DC, a loop
of gain 1e5 around the master.  Newton does not converge on it from any start, so every later
operating point of the deck (the AC's, the sweep's points, each .noise's) fell back to a
pseudo-transient of the whole deck, about 18 s each.  Each of the deck's three circuits alone
converges (dev decks: op of each part).
Fix: once the master's run has given the balance, the bench pins the master's vtune there (the
1 GOhm to 1 Ohm, its source to the balance).  The 31 points then take 22 s in all; the whole bench
5.1 minutes at tt alone.  Newton still fails at every point: each point's log still has "source
stepping failed" and a pseudo-transient (40 in each corner's log of the CI run of 774391e), but
each now settles at once, and the bench took 116 to 205 s a corner in that run (8 runs at once).  The cells' curves move by at most 0.44 % of
their peak (converged points against pseudo-transient ones); the model's edge error 0.020 %
against 0.012 %, its DR 51.15 dB against 51.42 dB (model/bench.py on the two runs' files).
Run: signoff sim signoff/hound-ladder.toml model --corner tt on 5e25272 (build/survey); its
run.sp with the pin, at tt (dev deck).
