# Ladder capacitors from the model: the first predistortion did not carry to the transistors

Seen: with the accurate master (G within 1 % of f_clk C_sc at tt) and the four-finger cells, the
ladder's MIM counts (trimmed on the first cut at tt against a master 11 % low: notes/ladder-trim.md)
give, at the held vtune (code 7, 1.359 V): edge 1.450 MHz, ripple 0.45 dB, attenuation 52.97 dB at
tt, with a -1.25 dB sag near 2 MHz and a peak before the -3 dB point at 2.41 MHz (ac bench, dev run
of this session).
Tried: model/predistort.py on the model bench's blocks at tt.  That bench's master, closed by an
ideal integrator, settled at vtune 1.178 V (G 74 uS, not the 99 uS the whole loop sets); with every
cell's G scaled to 99.3 uS the model asked for 9, 11, 27, 17, 49 units (edge 1.974 MHz, ripple
0.75 dB in the model).  On the transistors those counts gave edge 1.832 MHz, ripple 0.50 dB and
attenuation 38.7 dB: the scaled blocks are not the blocks at the loop's vtune (the cells' lead and
the nodes' losses move with vtune and the code).  Counts restored to 24, 14, 37, 18, 60.
Open: the model bench's master must reach the loop's balance (its cm loops settle in about 7 us of
its 14 us run), then the predistortion runs on blocks measured there (pending band_edge).
