# The datasheet generator misnamed two things: the stretch rows' status and the run's commit

Seen: the README's results table and docs/datasheet.md, written from the clean-clone CI run of
04e709c, gave figures at every corner for attenuation at 6 MHz (stretch) and IM3 at 1 Vppd
(stretch), with the status "not measured".
Cause: docs/make_datasheet.py took each row's status from the report's spec items; the sign-off
judges a stretch row in a note of that check ("stretch row NAME, missed on the schematic: ..."),
not as an item, so the lookup fell to its default.
Fix: the status of a stretch row is read from that note ("missed (stretch, not gated)"); a row with
figures and no verdict anywhere now says "no verdict in the report", never "not measured".
Run: docs/make_datasheet.py on the CI run of 04e709c.
Also seen: regenerated after a later commit, the datasheet named that commit (f0c2158) as the
run's, since the generator asked git in the tree that ran it, not the one the run was made in.
It now asks git in the run folder's own tree (04e709c here) and says so if that tree had
uncommitted changes.
