# hound-ladder

A fifth-order 0.5 dB Chebyshev gm-C low-pass filter with a 2 MHz band edge, on SKY130 (1.8 V
devices), for the receive path of an FDM broadband powerline modem: between the direct-conversion
mixer and the ADC driver.  A background switched-capacitor tuning loop holds the band edge: a
replica transconductor is balanced against a switched-capacitor resistor clocked at 16 MHz, and
its tuning voltage drives the triode degeneration of every transconductor, so the edge follows
f_clk times a ratio of MIM capacitors.  Fully differential throughout; tuning never interrupts the
signal path.

Status: first cut on transistors (schematics, no layout).  Not signed off: the sign-off ends in
SIGNOFF OPEN, with every miss on signoff/pending with its figure and reason.  At the typical corner
the band edge, ripple, attenuation, IM3, lock time and power rows are met; the other corners,
mismatch and dynamic range miss, mostly because the tuning master's balance drifts over the corners
and the transconductors lose headroom hot (docs/review.md).

## Block diagram

```
 inp/inn --1k--> [ integ1 ]<->[ integ2 ]<->[ integ3 ]<->[ integ4 ]<->[ integ5 ]--> outp/outn
 (bench)        C1, source    L2           C3           L4        C5, load term.   2 pF/side, 10k diff
                 termination                                                        (bench)
                     ^ vtune (fine) and vtc[2:0] (coarse fingers: vtune or vss) to every degeneration
                     |
 clk 16 MHz --> [ tune_ctrl (SV, d_cosim) ] --> [ clkgen ] -- ph1/ph2, c1/c2 --> [ master ] --> [ loop_ota ]--+
 en ----------->  sync, chop = clk/4, reset,      (transistors)                   replica gm    integrator   |
                  coarse code (middle)                                            + 2 SC res.   onto vtune   |
 tc[2:0] (test) -> OR into the code                                     vtune <------------------------------+
 iref 10 uA --> [ bias ] -- vbn, vbnc, vbpc, vcm, vrefp/vrefn (buffered), vpreset, window ends
```

Each node (cells/integ1..5) is one or more transconductors summing into cascoded pMOS loads
(gm_load), with its own common-mode feedback (cmfb: 8 MOhm res_high_po sense, Miller-compensated
error amplifier) and a floating MIM.  A transconductor (gm_pair, G = 100 uS; gm_half, 50 uS; gm_in,
node 1's input) is an lvt pair with split current sinks and a triode lvt degeneration between the
sources: a fine device (gate vtune) and three binary coarse fingers.  The ladder is a leapfrog of
the doubly terminated LC prototype, its nodes scaled in half cells (model/ladder_design.py).

## Ports (cells/hound_ladder.spice)

| port | direction | level | what |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the filter, the tuning loop and the logic |
| inp, inn | in | 0.9 V common mode | baseband from the mixer, through 1 kOhm a side |
| outp, outn | out | node common mode (vcm) | to the ADC driver: 2 pF a side and 10 kOhm differential |
| clk | in | 0 to vdd, 1 ns edges | 16 MHz: the switched-capacitor resistors, chopper and logic |
| en | in | 0 to vdd | 1 runs the tuning loop; 0 resets it (vtune to vpreset, master and loop integrator reset) |
| iref | in | 10 uA sunk | reference current of the bias block |
| vtune | test | 0.9 to 1.45 V | the fine tuning line; benches observe it and hold it |
| tc0, tc1, tc2 | test in | 0 to vdd | forced coarse code, OR-ed with tune_ctrl's; tie low in use |

## Results

The table is written from the sign-off's report by docs/make_datasheet.py (a generated block: do
not edit by hand); the datasheet (docs/datasheet.md) has every figure with its source.

<!-- results:begin -->
From the sign-off run of 2026-12-22 23:34 on commit 04e709c (verdict OPEN), transistor-level schematics:

| row | limit | tt | ss_hot | ss_cold | ff_cold | mismatch (30, tt) | status |
|---|---|---|---|---|---|---|---|
| band edge (end of the ripple band) (MHz) | 1.9 to 2.1 | 1.976 | 1.183 | 3.353 | 1.822 |  | fail |
| band edge, 30 mismatch samples at tt (MHz) | 1.9 to 2.1 |  |  |  |  | 1.456 to 2.129 | fail |
| passband ripple (dB) | at most 1.0 | 0.8496 | 0.3167 | 1.071 | 0.8133 |  | fail |
| attenuation at 6 MHz (dB) | at least 55 | 57.38 | 61.39 | 36.95 | 59.41 |  | fail |
| attenuation at 6 MHz (stretch) (dB) | at least 60 | 57.38 | 61.39 | 36.95 | 59.41 |  | missed (stretch, not gated) |
| two-tone IM3 at 0.5 Vppd (dBc) | at most -40 | -44.14 | -31.83 | -42.28 | -38.34 |  | fail |
| two-tone IM3 at 1 Vppd (stretch) (dBc) | at most -40 | -37.59 | -20.62 | -33.29 | -37.85 |  | missed (stretch, not gated) |
| dynamic range, 10 kHz to 2 MHz (dB) | at least 60 | 50.84 | 40.72 | 52.51 | 41.72 |  | fail |
| lock time from enable (us) | at most 20 | 8.745 | 37.8 | 7.109 | 40 |  | fail |
| power (tt, 1.8 V, 27 C) (mW) | at most 5.5 | 3.788 |  |  |  |  | pass |
| model against transistors, band edge (%) | at most 3 | 0.1599 | 0.484 | 0.1057 | 2.975 |  | pass |
<!-- results:end -->

That run is CI's script on a clean clone: 19.9 minutes on 8 cores (sign-off 1150 s), ending in
SIGNOFF OPEN.  At tt the project's first-cut rows for band edge (1.976 MHz), ripple (0.85 dB),
attenuation (57.4 dB), IM3 (-44.1 dBc) and lock time (8.7 us) are met, and power (3.79 mW).
The model row at ff_cold (2.97 %) sits at its limit by a simulation spread, not a design margin
(notes/model-op-start.md).  docs/datasheet.md has every figure and its run.

## Commands

Set-up and the main job (on a fresh machine; it installs the Python packages and builds the logic
for co-simulation, then runs everything):

    bash .ci/run

The tests alone (pytest, then the sign-off, then the pending list):

    bash tests/run.sh

The project needs the sign-off tool `signoff` (on PATH), ngspice 45 with XSPICE d_cosim and its
Icarus bridge, Icarus Verilog, and the sky130A kit under $PDK_ROOT.  `signoff run
signoff/hound-ladder.toml` judges every row of the specification; its last line is the verdict, and
only SIGNOFF PASS is signed off.  SIGNOFF OPEN means that everything that failed is on
signoff/pending, with its figure and reason.

While designing, one bench at one corner: `signoff sim signoff/hound-ladder.toml ac --corner tt`.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one SPICE subcircuit a file; leaves (listed in the sign-off's library) and levels (integ1..5, ladder, master, tune_ctrl_cosim, hound_ladder) |
| rtl/ | tune_ctrl.sv, built by the Makefile for ngspice's d_cosim |
| benches/ | plain ngspice decks (fixture.inc and hold.inc: the specification's bench and its lock-and-hold), post.py (band-edge rule, FFT, swing search, lock time) |
| model/ | ladder synthesis (ladder_design.py) and the state-space model with its bench |
| signoff/ | the sign-off configuration, the locked limits, the pending list |
| docs/ | datasheet, review table (R1 to R10), plots |
| doc/ | the second review's cases and what became of them |
| notes/ | one note per design failure met: seen, cause, fix, run |
| tests/ | pytest cases of the measurement and model code; run.sh, the test command |
