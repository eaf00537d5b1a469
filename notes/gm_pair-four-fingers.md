# Four binary coarse fingers: the code range does not reach ss_hot

Cell: gm_pair, gm_half and gm_in, with four coarse fingers of 1, 2, 4 and 8 units beside the fine device
(codes 0 to 15, middle code 8 = vtc3 on alone). Searched with vtune held at vpreset (52/72 of vdd).

Sizing.
- Step. G = 2 / (R_t + 2/gm): the 2/gm of the pair (about 1.5 kOhm at tt) compresses the triode's
  steps. With the fine device F units wide, the worst step is code 0 -> 1 (F -> F + 1 units) and, at
  ss_cold, code 3 -> 4 (the 4-unit finger of W = 1.68 conducts more per um than the two narrow ones).
  A scan of F at tt-centred L gave the worst step over the four corners: F = 5: 1.158, 4.5: 1.176,
  4.25: 1.187, 4: 1.199, 3.5: 1.227, 3: 1.266 (ff_cold each time, code 0 -> 1). F = 4.25 is the least
  area with a step under 1.2 and 1 % to spare: fine W = 1.785 um.
- Unit. W = 0.42 um, the lvt minimum: at a fixed W/L the gate area goes as W^2.
- Length. The middle code's 12.25 units (5.145 um) give G = f_clk C_sc at vtune = 1.3 V at tt with
  L = 11.1 um (gm_pair bench: g_us 99.007 against fcsc_us 98.902). gm_half keeps the widths and doubles
  L to 22.2, beyond the kit's lvt model (L <= 20.2): it is drawn as two L = 11.1 devices in series
  (G_half / (G_pair / 2) = 0.9985 at tt).
- Gate area: 89.7 um^2 in all (41.8 before), 57.1 um^2 on at the middle code (30.4). Gate capacitance
  from the split sources to the triodes' gates at the middle code: 0.404 pF (0.212 pF before); the
  cell's phase lead at 2 MHz rises from 0.210 to 0.477 degrees (AC of one gm_pair at tt, vtune 1.3 V,
  middle code). The lead goes as L^2 at a fixed W/L: the price of a 4.25-unit fine device over a
  0.42 um unit.

Table (gm_pair bench, `signoff sim signoff/hound-ladder.toml gm_pair --corner C --samples 0 -j 1
--out build/dev_fingers_C`; G in uS; the code rows at that corner's vpreset):

| corner  | vpreset V | fcsc  | g_code0 (/fcsc) | g_code15 (/fcsc) | step_max | code_bal | g_us (1.3 V, code 8) | hd3_db |
|---------|-----------|-------|-----------------|------------------|----------|----------|-------|--------|
| tt      | 1.296     | 98.90 | 40.37 (0.408)   | 139.85 (1.414)   | 1.157    | 8        | 99.01 | -61.26 |
| ss_hot  | 1.166     | 112.35| 26.53 (0.236)   | 82.54 (0.735)    | 1.147    | 15       | 78.87 | -48.84 |
| ss_cold | 1.166     | 112.35| 42.91 (0.382)   | 144.92 (1.290)   | 1.168    | 10       | 142.91| -67.39 |
| ff_cold | 1.425     | 86.38 | 70.11 (0.812)   | 247.51 (2.865)   | 1.187    | 1        | 140.43| -52.13 |

Seen: at ss_hot G(15) is 0.735 f_clk C_sc, under the 1.1 that lets the search bracket the balance.
Cause: vpreset follows vdd, so at 1.62 V it is 0.13 V lower than at tt and the triode's overdrive at
vpreset falls from 0.41 V (tt) to 0.31 V; with the hot mobility and C_sc 13.6 % high, code 8 gives
0.53 f_clk C_sc. With code 8 at f_clk C_sc at tt, G(15) / G(8) <= 15/8 = 1.875 for any fine device
(less with the 2/gm compression: 1.39 measured), and 2.07 is needed: no choice of fine and unit
widths meets ss_hot together with the tt centring. The other corners hold with room: ff_cold's
G(0) = 0.81 (limit 0.9). The fine loop can still lock ss_hot at code 15: G(15) reaches 121.6 uS
(1.08 f_clk C_sc) at vtune = vdd - 0.25 = 1.37 V, the balance lies near 1.33 V, 1.36 : 1 above
vpreset, more than the fine line's 1.25 : 1.
Fix (outside this cell): a vpreset that tracks the triode's source and threshold rather than vdd, or
a tt balance below code 8. hd3_db at ss_hot and ff_cold (-48.8 and -52.1 dB, limit -55) is as before
this change (-48.8 and -52.6 dB with three fingers at L = 8): it is measured at vtune = 1.3 V, code 8,
at every corner.
Node 2 (integ bench, tt, middle code 8 at vtune 1.3 V): a0_db 43.117 -> 43.101, fu_mhz 1.2206 ->
1.2181, cpar_pct 3.320 -> 3.297 on the same bias cell; 43.242, 1.2328 and 3.292 with the bias cell's
new vcm string and vref stage.
Run: the four gm_pair runs above; scan and phase decks in build/dev_fingers_char and
build/dev_fingers_phase (dev only).

Rerun at vcm: the table above feeds the cells at 0.95 V at every corner; the ladder's nodes sit at
vcm, 0.859 V at 1.62 V and 1.05 V at 1.98 V (notes/master-reference-cm.md).  With the bench's cells
at vcm (dev runs build/dev_gp_{tt,ss_hot,ss_cold,ff_cold}, this session): g_code15 139.95 / 115.02 /
199.42 / 204.70 uS against f_clk C_sc 98.90 / 112.35 / 112.35 / 86.38 uS (ss_hot 1.02: it brackets,
with no room), g_code0 40.40 / 42.25 / 66.82 / 56.12 uS, code_bal 8 / 14 / 5 / 3, step_max 1.157 /
1.126 / 1.146 / 1.189; hd3 at 0.275 V -61.2 / -33.1 / -39.2 / -53.0 dB (the sinks leave saturation
at the lower vcm at 1.62 V: the headroom, not the fingers).
