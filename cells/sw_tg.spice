* sw_tg: transmission gate for nodes that swing over more than vcm +- 0.15 V
.subckt sw_tg a b g gb vdd vss wn=5 wp=5 nf=1
* on while g is high and gb low; bodies at vdd and vss
* wn, wp: total widths (um), nf fingers; per finger on the lvt bins (nfet 0.42, 0.55, 0.64, 0.74,
* 0.84, 1, 1.65, 3, 5, 7; pfet 0.42, 0.55, 1, 3, 5, 7 um)
* lvt both, at ss, 1.62 V, -40 C: 5 um + 5 um give 4.4 kOhm at the crossover, 0.65 kOhm at
* 0.7 V, 1.3 kOhm at 1.3 V
* nMOS: carries up to about 0.9 V; l=0.15, the minimum: least on-resistance
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf={nf}
+ ad={floor((nf+1)/2)*wn/nf*0.29} as={floor((nf+2)/2)*wn/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wn/nf+0.29)} ps={2*floor((nf+2)/2)*(wn/nf+0.29)}
* pMOS: carries from about 0.9 V; l=0.35, the lvt pMOS minimum: least on-resistance
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nf}
+ ad={floor((nf+1)/2)*wp/nf*0.29} as={floor((nf+2)/2)*wp/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wp/nf+0.29)} ps={2*floor((nf+2)/2)*(wp/nf+0.29)}
.ends sw_tg
