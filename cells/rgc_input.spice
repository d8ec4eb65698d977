* rgc_input: regulated-cascode input stage of the TIA
.subckt rgc_input in sense x boost gate nbias pbias vdd vss

* common gate, own p-well
xm1 x gate in in sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12 $ gm for the 1 pF input pole

* booster
xmb boost sense vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ flat part of the width sweep
xrb vdd boost vss sky130_fd_pr__res_high_po w=0.69 l=14.79 $ 7.5 kOhm, about 50 uA in MB
* The booster loop is made slow on purpose (unity gain near 40 MHz) so that the input
* impedance is never inductive where it meets the photodiode capacitance.
xcb boost vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF booster pole

* local master, degenerated like MS
xml nloc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 100 uA from pbias
xmd nloc nloc sd vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 1/7 of MS
xrd sd vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86 $ one unit, 1.4 kOhm

* bias filter
* MS and the MP reference both hang on nf, so the noise of everything above nf
* reaches x through both and cancels there. Keep them on one node.
xrn nloc nf vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kOhm
xcn nf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, corner near 0.6 MHz

* input sink, 700 uA
xms in nf sms vss sky130_fd_pr__nfet_01v8 w=105 l=1 nf=21 ad=15.95 as=15.95 pd=116.38 ps=116.38 $ M1 keeps 125 uA at 500 uA light
xrs0 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86 $ seven units in parallel, 200 Ohm
xrs1 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86
xrs2 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86
xrs3 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86
xrs4 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86
xrs5 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86
xrs6 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86

* MP reference, 200 uA
xmpn pgate nf spn vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ MS / 3.5
xrpn0 spn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86 $ two units in parallel, 700 Ohm
xrpn1 spn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.86
xmpm pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ wide to cut its flicker
xcp vdd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=20 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 12 pF gate cap, band-limits the reference noise

* X load
* MP sources slightly more than MS sinks, so the dark output sits just below X and
* stays under 1.45 V at ss, 1.71 V, -40 C where X is highest.
xmp x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=265 l=0.35 nf=53 ad=39.15 as=39.15 pd=285.66 ps=285.66 $ about 0.1 V of headroom at ss_cold

* wire estimates
cwg gate vss 5f $ wire, boost to M1 gate
cwi in vss 5f $ wire, inside the block
.ends rgc_input
