# The model bench's DC sweep took most of its time

Seen: the model bench at tt (signoff sim, beside the sign-off's own runs) had its AC files after
10 minutes, then spent 26 minutes on 87 of the 121 points of its DC sweep: at every point the log
has "source stepping failed" and a transient operating point.
Cause: Newton does not converge from the previous point anywhere in this deck (which of its three
circuits stops it is not found yet), so every point falls back to a pseudo-transient of the whole
deck, about 18 s a point.
Fix: 20 mV steps (31 points, against 121 at 5 mV): the cubic i = g1 v + g3 v^3 on |v| <= 0.3 V
needs few points.  The sweep's own convergence is not mended yet; the cells' sweep belongs in a
deck of its own (signoff/pending: model_held_reference).
Run: signoff sim signoff/hound-ladder.toml model --corner tt on commit a0085cb (stopped at point 87).
