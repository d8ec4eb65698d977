* bias: mirror masters for every block
* nbias: 10 uA per um of nfet width at L = 1 um
* pbias: 2.5 uA per um of pfet width at L = 1 um
.subckt bias iref nbias pbias vdd vss

* input diode, 50 uA from the bench
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos master
xmn1 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* nmos master, apart from the iref pin so that pickup on the bench wire stays off nbias
xmp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bias line decoupling, 2 pF each
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp vdd pbias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
