* rgc_input: regulated-cascode input stage of the TIA
.subckt rgc_input in sense x boost gate nbias pbias vdd vss

* common gate, own p-well
xm1 x gate in in sky130_fd_pr__nfet_01v8 w=130 l=0.25 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12 $ short, less gate load on the input

* booster
xmb boost sense vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ flat part of the width sweep
xrb vdd boost vss sky130_fd_pr__res_high_po w=0.69 l=14.79 $ 7.5 kOhm, about 50 uA in MB
* The booster loop is made slow on purpose (unity gain near 40 MHz) so that the input
* impedance is never inductive where it meets the photodiode capacitance.
xcb boost vss sky130_fd_pr__cap_mim_m3_1 w=25.98 l=25.98 m=3 $ 4 pF booster pole, the 45 x 45 um area as three units (30 um kit limit)

* local master, degenerated like MS
xml nloc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=38.8 l=1 nf=8 ad=5.626 as=7.0325 pd=41.12 ps=51.4 $ 97 uA from pbias
xmd nloc nloc sd vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 1/7 of MS
xrd sd vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42 $ one unit, 2.4 kOhm

* bias filters
* The nf and pg filters put the reference noise below the converter's 0.5 MHz corner.
* Keep both time constants below 1 us, so that they settle well inside the start-up
* limit after a supply ramp.
xrn nloc nf vss sky130_fd_pr__res_high_po w=0.35 l=79.4 $ 80 kOhm
xcn nf vss sky130_fd_pr__cap_mim_m3_1 w=28.17 l=28.17 m=5 $ 8 pF, the 63 x 63 um area as five units

* input sink
xms in nf sms vss sky130_fd_pr__nfet_01v8 w=210 l=1 nf=42 ad=30.45 as=31.9 pd=222.18 ps=232.76 $ 630 uA or more, M1 keeps 125 uA at 500 uA light; wide for low VDSAT when hot
xrs0 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42 $ seven units in parallel, 350 Ohm
xrs1 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42
xrs2 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42
xrs3 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42
xrs4 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42
xrs5 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42
xrs6 sms vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42

* MP reference
xmpn pgate nf spn vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ MS / 3.5
xrpn0 spn vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42 $ two units in parallel, 1.2 kOhm
xrpn1 spn vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42
xmpm pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=83.2 l=0.5 nf=16 ad=12.064 as=13.572 pd=87.84 ps=98.82 $ MP / 4.6, same L
xrpg pgate pg vss sky130_fd_pr__res_high_po w=0.35 l=17.2 $ 18 kOhm
xcp vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=18 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ about 25 pF gate cap

* X load
* MP sources 20 to 110 uA more than MS sinks over the corners, so the dark output sits
* just below X. A larger excess lowers the output at full light, where n3 in fb_amp and
* the converter tail are shortest of headroom.
xmp x pg vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=0.5 nf=68 ad=49.3 as=50.75 pd=359.72 ps=370.3 $ L 0.5 holds the current at ss_cold
.ends rgc_input
