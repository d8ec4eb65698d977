* fb_amp: shunt-feedback amplifier of the TIA
.subckt fb_amp x fb out nbias vdd vss

* input follower, own p-well
xm2 vdd x n2 n2 sky130_fd_pr__nfet_01v8 w=450 l=0.35 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.68 $ 700 uA, L 0.35 for lower noise
xr2 n2 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kOhm, about 700 uA

* class-AB gain stage
* The gate of M3P follows n2 through xcac, so M3P pulls n3 up as hard as M3 pulls
* it down. A fixed pull-up let n3 slew on the compensation capacitor when the light
* turned off, which made that edge late.
xm3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ narrow, peak current matched to M3P
xm3p n3 g3p vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.35 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ 4 x master, about 300 uA
* MIM units are at most 30 um a side, so CAC is three units of 28.87 um. The top plate
* is on n2, because the bottom plate's own capacitance would load the follower.
xcac n2 g3p sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 m=3 $ 5 pF, ten times the M3P gate
xm3k n3 gk vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 100 uA off M3, keeps X low

* M3K master
* M3K runs below 1 uA/um from a master of its own, because its VDSAT must stay small at
* full light, where n3 is lowest.
xm3q gk g3 vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=0.35 nf=21 ad=15.95 as=15.95 pd=116.38 ps=116.38 $ 1.4 x M3P master, 100 uA
xm3kd gk gk vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 0.8 uA/um

* M3P bias
* M3P's supply term follows the g3p high-pass (xrb with xcac and the M3P gate), and
* the converter's reference cancels it only where it is flat. RB of 110 kOhm holds
* the residual at 1 MHz near 0.1 uA/mV; 220 kOhm or more leaves g3p so far behind
* g3 after a supply ramp that the outputs settle in 46 us or more at ff_hot.
xm3n g3 nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 70 uA copy of nbias
xm3m g3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.35 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ master
xrb g3 g3p vss sky130_fd_pr__res_high_po w=0.35 l=108.6 $ 110 kOhm, four rows as drawn

* dominant pole, zero near the X pole
xrz n3 nc vss sky130_fd_pr__res_high_po w=5.73 l=1.8 $ 200 Ohm, zero placed for the extracted n2 and out loads
* The compensation capacitor returns to vss. On vdd it put jwCc times the supply
* into n3, which the loop passed to the TIA output.
xcc nc vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pF, for 45 deg or more at ss, 1.89 V, -40 C with the core extracted

* output follower
* PMOS so that the output can sit at X, inside the converter window, with its body at
* the source.
xm4 vss n3 out out sky130_fd_pr__pfet_01v8 w=1120 l=0.15 nf=224 ad=162.4 as=163.85 pd=1184.96 ps=1195.54 $ wide, keeps M3 saturated at full light; 1120 um for sf at 1.89 V as drawn
xr4 vdd out vss sky130_fd_pr__res_high_po w=2.85 l=6.63 $ 900 Ohm pull-up

* feedback
xrf out fb vss sky130_fd_pr__res_high_po w=1.41 l=1.41 $ 600 Ohm at tt, for low referred noise; 0.3 V at 500 uA

.ends fb_amp
