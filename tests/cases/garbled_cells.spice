* rgc_input with an instance that lost a node
.subckt rgc_input in sense x boost gate nbias pbias vdd vss
X0 in nf sms vsubs sky130_fd_pr__nfet_01v8 w=5 l=1
X1 boost sense sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends rgc_input
