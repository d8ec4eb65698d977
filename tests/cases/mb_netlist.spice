* rgc_input as an extraction would give it, MB in two fingers, the second one
* swapped and continued
.subckt rgc_input in sense x boost gate nbias pbias vdd vss
X0 boost sense vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X1 x gate in in sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X2 boost sense sms vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 vss sense boost vss sky130_fd_pr__nfet_01v8
+ ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X4 vdd boost vss sky130_fd_pr__res_high_po w=0.69 l=10
X5 in nf sms vss sky130_fd_pr__nfet_01v8 ad=15.95 pd=116.38 as=15.95 ps=116.38 w=105 l=1
X6 boost vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends rgc_input
.subckt other boost sense vss
X0 boost sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 vss sense boost vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends other
