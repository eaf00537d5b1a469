* cmfb: common-mode feedback of one node
.subckt cmfb vdd vss outp outn vcm vcmfb vbn
* res_high_po sensing, 8 MOhm per side (l=8000 um at 0.35 um): 0.125 uS on each node; node 2 (half
* cells) reaches A0 = 43.1 dB at tt with the L=1 load cascodes (R2: integ bench, CI run of 04e709c;
* 4 MOhm gave 38.2 dB with the earlier loads: notes/integrator-a0.md)
xr1 outp vs vss sky130_fd_pr__res_high_po_0p35 l=8000
xr2 outn vs vss sky130_fd_pr__res_high_po_0p35 l=8000
* one MIM unit across each sense resistor: cancels the pole of vs (the two 8 MOhm in parallel) with the pair's gate
xcs1 outp vs sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs2 outn vs sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* error amplifier; vcmfb drives the gates of the node's gm_load units directly
* W=4 L=1 pair at 7.5 uA each: symmetric, L=1 for matching (offset enters G at 0.25 %/mV)
xa1 da vs tl vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 vcmfb vcm tl vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail W=4 L=1 on vbn: half a sink unit, 15 uA (the budget), tracks the sinks it balances
xt tl vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror W=4 L=1 at 7.5 uA: a quarter of a load unit at a quarter of its current (same Vsg), so
* vcmfb at balance is the loads' gate voltage and the offset is set by the pair only
xp1 da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 vcmfb da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller compensation, one MIM unit from each output to vcmfb: the common-mode loop's dominant pole
* sits here and the node's own pole splits away; differentially the two cancel at vcmfb
xcc1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cmfb
