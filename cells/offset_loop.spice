* offset_loop: integrator and correction pair of the offset cancellation
.subckt offset_loop inp inn corrp corrn nbias vdd vss

* integrator inputs
xri1 inp sump vss sky130_fd_pr__res_high_po w=0.35 l=1003 $ 1 MOhm, sets the loop bandwidth with the 0.15 kOhm converter taps
xri2 inn sumn vss sky130_fd_pr__res_high_po w=0.35 l=1003 $ 1 MOhm

* floating integrator caps
* The caps are floating, not grounded, so that only the differential mode
* integrates and a supply ramp does not charge a slow common mode.
* The series resistors cancel the feedforward through the caps. Without them
* the loop keeps a flat gain of a few tenths up to hundreds of MHz.
xcf1 sump nulln sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, loop unity gain below 0.15 MHz
xcf2 sumn nullp sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, loop unity gain below 0.15 MHz
xrz1 nulln intn vss sky130_fd_pr__res_high_po w=0.35 l=12.9 $ 13.5 kOhm, about 1/gm of xmi1
xrz2 nullp intp vss sky130_fd_pr__res_high_po w=0.35 l=12.9 $ 13.5 kOhm, about 1/gm of xmi2

* integrator amplifier
xmi1 intn sump tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ large area, its offset is not divided
xmi2 intp sumn tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xmi1
xmit tail nlow vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 uA
xml1 intn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 5 uA, low VSG
xml2 intp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches xml1

* common-mode feedback to cmref
xmld pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same as the loads
xmca1 vdd intp cmtail1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high VGS for drain room
xmca2 pgate cmref cmtail1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmca1
xmcat cmtail1 nlow vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA
xmcb1 vdd intn cmtail2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high VGS for drain room
xmcb2 pgate cmref cmtail2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmcb1
xmcbt cmtail2 nlow vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA
xrr vdd cmref vss sky130_fd_pr__res_high_po w=0.35 l=59.25 $ 60 kOhm, cmref about 0.55 V below vdd
xmr cmref nlow vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 uA

* correction pair
* Above a few MHz the tail capacitance bypasses xrdeg and the pair has its full
* gm, so xcd keeps data off the correction gates.
xmc1 corrp intp srcp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low VGS, tail room at ss_hot
xmc2 corrn intn srcn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches xmc1
xrdeg srcp srcn vss sky130_fd_pr__res_high_po w=1.41 l=8.55 $ 2.25 kOhm, sets the loop gain
xcd intp intn sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xmct1 srcp nlow vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ 0.18 mA
xmct2 srcn nlow vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ 0.18 mA

* low-overdrive master
* L = 2 keeps the tails within a few percent of the master although their
* drains sit well below its gate.
xmb1 pmaster nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA, nbias master finger
xmb2 pmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 2.5 uA/um
xmb3 nlow pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1:1 with xmb2
xmb4 nlow nlow vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 1 uA/um
.ends offset_loop
