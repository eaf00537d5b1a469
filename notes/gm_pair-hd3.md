# gm_pair's HD3 at 0.275 V: the triode's own third order

Seen: HD3 at 0.275 V peak differential, at the code that the search picks and the vtune where
G = 2 f_clk C_sc (gm_pair bench), stays 6 to 9 dB short of the -55 dB row at every corner.
Cause: with the triodes replaced by a linear resistor of the same G the cell reads -58.3 dB at tt:
the pairs alone (80 uA a side, the signal current's peak 34 % of it) are near the row, and the
triode adds the rest. A symmetric triode's even order cancels, but its body effect and mobility
degradation over the 0.46 V that the peak puts across it do not.
Attempts (gm_pair bench, dev, HD3 at tt / ss_hot / ss_cold / ff_cold):
1. The overdrive raised (vpreset from a triode replica, notes/triode-overdrive-preset.md; the
   triode's overdrive at the peak 0.41 / 0.40 / 0.32 / 0.37 V): -49.5 / -49.5 / -46.3 / -48.4 dB.
   Before it (0.11 / 0.19 / 0.28 / 0.06 V): -52.4 / -67.9 / -50.3 / -45.6 dB.
2. Half of the degeneration a fixed res_high_po_0p35 across the split sources (l = 15 in gm_pair,
   31 in gm_half), the triodes at L = 10: -53.6 / -51.6 / -50.0 / -57.6 dB, but ss_hot needs more
   than code 15 gives and ff_cold less than code 0: the resistor's corner (res high with cap high)
   adds to the range that the MOS part must tune.
3. 30 % fixed (l = 26 / 53, triodes L = 7): -51.8 / -50.7 / -48.4 / -53.0 dB, ss_hot at code 15 with
   vtune above vpreset.
Open: the cell keeps attempt 1 (every code inside the range). The row stays pending with those
figures. What is left: more current per G (the pairs' share falls with (i/I)^2, paid in noise and
power), or a fixed resistor with a wider coarse range (more fingers) so that ss_hot and ff_cold
stay inside it.
