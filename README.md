# hound-ladder

A fifth-order 0.5 dB Chebyshev gm-C low-pass filter with a 2 MHz band edge, on SKY130 (1.8 V
devices), for the receive path of an FDM broadband powerline modem: between the direct-conversion
mixer and the ADC driver.  A background switched-capacitor tuning loop holds the band edge: a
replica transconductor is balanced against a switched-capacitor resistor clocked at 16 MHz, and
its tuning voltage drives the triode degeneration of every transconductor, so the edge follows
f_clk times a ratio of MIM capacitors.  Fully differential throughout; tuning never interrupts the
signal path.

Status: on transistors (schematics, no layout), the tuning loop reworked.  Not signed off: the
sign-off ends in SIGNOFF OPEN, with every miss on signoff/pending with its figure and reason.  The
tuning master now balances within 1 % of f_clk C_sc at tt (plate samples against a replica that
holds the same references); the ladder's capacitors are still the first cut's, trimmed against the
old master, so the band edge at tt has moved off 2 MHz until they are predistorted for the new
cells; the ss corners and dynamic range wait on the transconductor's headroom (docs/review.md).

## Block diagram

```
 inp/inn --1k--> [ integ1 ]<->[ integ2 ]<->[ integ3 ]<->[ integ4 ]<->[ integ5 ]--> outp/outn
 (bench)        C1, source    L2           C3           L4        C5, load term.   2 pF/side, 10k diff
                 termination                                                        (bench)
                     ^ vtune (fine) and vtc[3:0] (coarse fingers: vtune or vss) to every degeneration
                     |
 clk 16 MHz --> [ tune_ctrl (SV, d_cosim) ] --> [ clkgen ] -- ph1/ph2, phs, fd, c1/c2 --> [ master ] --> [ loop_ota ]
 en ----------->  sync, reset, 4-bit code search,  (transistors)           replica gm + flying C_sc,   integrator vti
                  chop = clk/16, transfer pulse                             plate samples sp/sn         |  cmp
 tc[3:0] (test) -> OR into the code                       vtune <-- transfer once a chop period --------+--> wincomp
 iref 10 uA --> [ bias ] -- vbn, vbnc, vbpc, vcm, vpreset (follower), vprl, window ends
```

Each node (cells/integ1..5) is one or more transconductors summing into cascoded pMOS loads
(gm_load), with its own common-mode feedback (cmfb: 8 MOhm res_high_po sense, Miller-compensated
error amplifier) and a floating MIM.  A transconductor (gm_pair, G = 100 uS; gm_half, 50 uS; gm_in,
node 1's input) is an lvt pair with split current sinks and a triode lvt degeneration between the
sources: a fine device (gate vtune) and four binary coarse fingers (1:2:4:8).  The ladder is a leapfrog of
the doubly terminated LC prototype, its nodes scaled in half cells (model/ladder_design.py).

## Ports (cells/hound_ladder.spice)

| port | direction | level | what |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the filter, the tuning loop and the logic |
| inp, inn | in | 0.9 V common mode | baseband from the mixer, through 1 kOhm a side |
| outp, outn | out | node common mode (vcm) | to the ADC driver: 2 pF a side and 10 kOhm differential |
| clk | in | 0 to vdd, 1 ns edges | 16 MHz: the switched-capacitor resistors, chopper and logic |
| en | in | 0 to vdd | 1 runs the tuning loop (code search, then the fine loop); 0 resets it (vtune to vpreset, master and loop integrator reset, middle code) |
| iref | in | 10 uA sunk | reference current of the bias block |
| vtune | test | 0.9 to 1.45 V | the fine tuning line; benches observe it and hold it |
| tc0 .. tc3 | test in | 0 to vdd | forced coarse code as sent (top bit inverted), OR-ed with tune_ctrl's; tie low in use |

## Results

The table is written from the sign-off's report by docs/make_datasheet.py (a generated block: do
not edit by hand); the datasheet (docs/datasheet.md) has every figure with its source.

<!-- results:begin -->
From the sign-off run of 2026-12-23 04:02 on commit f2d9fbf (verdict FAIL), transistor-level schematics:

| row | limit | tt | ss_hot | ss_cold | ff_cold | mismatch (30, tt) | status |
|---|---|---|---|---|---|---|---|
| band edge (end of the ripple band) (MHz) | 1.9 to 2.1 | 1.45 | 1.288 | 2.276 | 1.493 |  | fail |
| band edge, 30 mismatch samples at tt (MHz) | 1.9 to 2.1 |  |  |  |  | 1.087 to 1.672 | fail |
| passband ripple (dB) | at most 1.0 | 0.4498 | 0.5112 | 0.9149 | 0.7402 |  | pass |
| attenuation at 6 MHz (dB) | at least 55 | 52.97 | 55.02 | 53.43 | 68.67 |  | fail |
| attenuation at 6 MHz (stretch) (dB) | at least 60 | 52.97 | 55.02 | 53.43 | 68.67 |  | missed (stretch, not gated) |
| two-tone IM3 at 0.5 Vppd (dBc) | at most -40 | -63.45 | -37.31 | -33.77 | -47.25 |  | fail |
| two-tone IM3 at 1 Vppd (stretch) (dBc) | at most -40 | -43.3 | -29.05 | -21.83 | -27.49 |  | missed (stretch, not gated) |
| dynamic range, 10 kHz to 2 MHz (dB) | at least 60 | 55.27 | 46.32 | 43.74 | 44.75 |  | fail |
| lock time from enable (us) | at most 20 | 24.51 | 40 | 33.51 | 40 |  | fail |
| power (tt, 1.8 V, 27 C) (mW) | at most 5.5 | 3.909 |  |  |  |  | pass |
| model against transistors, band edge (%) | at most 3 | 8.787 | 4.735 | 0.2333 | 44.34 |  | fail |
<!-- results:end -->

That run is CI's script on a clean clone: 38 minutes on 8 cores (sign-off 2220 s).  Its verdict
FAIL came from the pending list alone: it still held the ripple row, which that run met at every
corner; with the row removed the same figures leave every failing item on signoff/pending.  At tt
the master balances within 0.2 % of f_clk C_sc and power is 3.91 mW; the band edge at tt (1.45 MHz)
waits on the ladder's capacitors (notes/ladder-predistortion.md) and the lock (24.5 us) on the fine
loop's rate (notes/preset-buffer.md).  docs/datasheet.md has every figure and its run.

## Commands

Set-up and the main job (on a fresh machine; it installs the Python packages and builds the logic
for co-simulation, then runs everything):

    bash .ci/run

The tests alone (pytest, the logic's self-checking bench `make check-logic`, then the sign-off,
then the pending list):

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
| rtl/ | tune_ctrl.sv, built by the Makefile for ngspice's d_cosim (its bench: tests/tune_ctrl_tb.sv) |
| benches/ | plain ngspice decks (fixture.inc and hold.inc: the specification's bench and its lock-and-hold), post.py (band-edge rule, FFT, swing search, lock time) |
| model/ | ladder synthesis (ladder_design.py), the state-space model with its bench, the capacitors' predistortion on the model (predistort.py) |
| signoff/ | the sign-off configuration, the locked limits, the pending list |
| docs/ | datasheet, review table (R1 to R13, R19 to R23, R27), plots |
| doc/ | the second review's cases and what became of them |
| notes/ | one note per design failure met: seen, cause, fix, run |
| tests/ | pytest cases of the measurement and model code; the logic's Icarus bench; faults/, the planted faults' patches; run.sh, the test command |
