* s2d: single-ended to differential converter
.subckt s2d in outp outn corrp corrn nbias vdd vss

* reference low-pass, 0.5 MHz
* Above its corner the TIA output follows the supply at 0.53 to 0.59 V/V through
* M3P's pull-up in fb_amp. The reference capacitor is split so that ref follows
* the supply at 4/7 as well, and its vdd part sits behind a two-pole ladder that
* matches the TIA output's roll-off near 650 MHz.
xrlp in ref vss sky130_fd_pr__res_high_po w=0.69 l=67.04 $ 32 kOhm
xclps ref vss sky130_fd_pr__cap_mim_m3_1 w=26.46 l=26.46 m=3 $ 4.2 pF, 3 of 7 units; 9.8 pF in all for low kT/C noise
xclpd ref refd sky130_fd_pr__cap_mim_m3_1 w=26.46 l=26.46 m=4 $ 5.6 pF, 4 of 7 units
xrlad refd lad vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ 100 Ohm
xrlav1 lad vdd vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ two in parallel, 50 Ohm
xrlav2 lad vdd vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xcld lad vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 m=3 $ 5 pF

* split loads
* The offset loop sinks its correction current at the taps corrp and corrn.
xra1 vdd corrp vss sky130_fd_pr__res_high_po w=5.73 l=4.0 $ two in parallel, 150 ohm, correction range
xra1b vdd corrp vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrb1 corrp outp vss sky130_fd_pr__res_high_po w=2.85 l=9.70 $ two in parallel, 0.63 kOhm, gain 4.7
xrb1b corrp outp vss sky130_fd_pr__res_high_po w=2.85 l=9.70
xra2 vdd corrn vss sky130_fd_pr__res_high_po w=5.73 l=4.0 $ as xra1
xra2b vdd corrn vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrb2 corrn outn vss sky130_fd_pr__res_high_po w=2.85 l=9.70 $ as xrb1
xrb2b corrn outn vss sky130_fd_pr__res_high_po w=2.85 l=9.70

* input pair
xm1 outp in tail vss sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=18 ad=41.76 as=46.4 pd=293.22 ps=325.8 $ 1.6 uA/um, low VGS for tail headroom
xm2 outn ref tail vss sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=18 ad=41.76 as=46.4 pd=293.22 ps=325.8 $ matches xm1

* tail, 0.9 mA
* The pair runs at twice the current of a plain gain stage, because its input noise
* voltage divided by the TIA's 0.5 kOhm is a large share of the input noise current.
* The tail runs from its own master at about 3 uA/um, so that it stays saturated
* with the input down to about 0.9 V. A larger, lower-density tail would add
* headroom but slows the tail node when 250 mVpp overdrives the pair.
xm3 tail nlow vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ 20 x master

* tail master
xm4 pmaster nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA, nbias master finger
xm5 pmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 2.5 uA/um
xm6 nlow pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1:1 with xm5
xm7 nlow nlow vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 50 uA at 3.3 uA/um
.ends s2d
