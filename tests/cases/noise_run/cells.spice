* The cells of bench noise
.subckt rgc_input in sense x boost gate nbias pbias vdd vss
X0 in nf sms vss sky130_fd_pr__nfet_01v8 w=5 l=1
X1 sms nf in vss sky130_fd_pr__nfet_01v8 w=5 l=1
X2 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
X3 boost sense vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends rgc_input
.subckt fb_amp x fb out nbias vdd vss
X0 out fb vss sky130_fd_pr__res_high_po w=1.41 l=0.99
.ends fb_amp
