* The cells of bench noise
.include "extracted_cells.spice"
.subckt bias iref nbias pbias vdd vss
X0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
.ends bias
