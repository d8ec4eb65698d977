* pd_filter: the photodiode's cathode supply, filtered against the core's vss
.subckt pd_filter pdbias vdd vss

* The photodiode's 1 pF returns here, so that a bounce of the chip's vss on its
* bond wire no longer drives current through it into the input. Above the
* filter's corner pdbias follows vss.
xr_pd1 vdd pdbias vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ two in parallel, 500 Ohm; 0.29 V at 500 uA and high R keeps 0.67 V on the photodiode at ss_cold
xr_pd2 vdd pdbias vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xc_pd vss pdbias vss vss sky130_fd_pr__nfet_01v8 w=3000 l=4 nf=300 ad=435 as=437.9 pd=3087 ps=3107.58 $ 100 pF of gate oxide, inverted; 1 pF in series loads the input with 0.99 pF; corner 3.2 MHz
.ends pd_filter
