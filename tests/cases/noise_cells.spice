* The cells of bench noise, every signature device in place
.subckt rgc_input in sense x boost gate nbias pbias vdd vss
X0 in nf sms vss sky130_fd_pr__nfet_01v8 w=5 l=1
X1 sms nf in vss sky130_fd_pr__nfet_01v8 w=5 l=1
X2 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
X3 boost sense vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 x gate in in sky130_fd_pr__nfet_01v8 w=5 l=0.25
X5 boost vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends rgc_input
.subckt fb_amp x fb out nbias vdd vss
X0 out fb vss sky130_fd_pr__res_high_po w=1.41 l=0.99
X1 vdd x n2 n2 sky130_fd_pr__nfet_01v8 w=5 l=0.35
X2 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X3 n3 g3p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
X4 vss n3 out out sky130_fd_pr__pfet_01v8 w=5 l=0.15
X5 n3 gk vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
.ends fb_amp
