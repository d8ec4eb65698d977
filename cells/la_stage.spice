* la_stage: resistively loaded limiting stage
.subckt la_stage inp inn outp outn nbias vdd vss

* loads
xr1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=9.18 $ 1.19 kOhm, 0.95 V full swing
xr2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=9.18 $ 1.19 kOhm, 0.95 V full swing

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 5 uA/um, gain 3.6 at ff_hot
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ matches xm1

* tail
xm3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 0.8 mA

* Miller neutralization
* The cross-coupled caps cancel most of the gate-drain charge of the pair. Keep
* them below the pair's Cgd, because with high MIM they peak the chain at ss_cold.
xcn1 inp outp sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 fF
xcn2 inn outn sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 fF
.ends la_stage
