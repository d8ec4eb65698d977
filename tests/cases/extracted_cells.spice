* rgc_input, fb_amp, s2d and la_stage as an extraction would give them
.SUBCKT rgc_input in sense x boost gate nbias pbias vdd vss
X0 SMS NF IN VSUBS sky130_fd_pr__nfet_01v8 ad=0.8 pd=6.32 as=0.8 ps=6.32 w=5 l=1
X1 x pg vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X2 in nf sms vsubs sky130_fd_pr__nfet_01v8
+ ad=0.8 pd=6.32
+ as=0.8 ps=6.32 w=5 l=1
X3 boost sense vss vsubs sky130_fd_pr__nfet_01v8 w = 5 l = 0.15 $ booster
X4 x gate in in sky130_fd_pr__nfet_01v8 w=5 l=0.25
X5 in nf
* a comment inside a continued line
+ sms vsubs sky130_fd_pr__nfet_01v8 w=5 l=1
X6 vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=18
X7 pgate nf spn vsubs sky130_fd_pr__nfet_01v8 w=5 l=1
X8 vdd boost vsubs sky130_fd_pr__res_high_po_0p69 l=14.79
C0 in vss 1.2f
.ENDS

.subckt fb_amp x fb out nbias vdd vss
X0 out fb vsubs sky130_fd_pr__res_high_po_1p41 l=0.99
X1 vdd x n2 n2 sky130_fd_pr__nfet_01v8 w=5 l=0.35
X2 n3 n2 vss vsubs sky130_fd_pr__nfet_01v8 w=5 l=0.5
X3 vdd g3p n3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
X4 out n3 vss out sky130_fd_pr__pfet_01v8 w=5 l=0.15
X5 vss gk n3 vsubs sky130_fd_pr__nfet_01v8 w=5 l=1
X6 n2 x vdd n2 sky130_fd_pr__nfet_01v8 w=5 l=0.35
X7 fb out vsubs sky130_fd_pr__res_high_po w=1.41 l=0.99
C0 n3 vss 2.5f
.ends fb_amp

.subckt s2d in outp outn corrp corrn nbias vdd vss
X0 tail in outp vsubs sky130_fd_pr__nfet_01v8 w=16 l=0.15
X1 outn ref tail vsubs sky130_fd_pr__nfet_01v8 w=16 l=0.15
X2 tail nlow vss vsubs sky130_fd_pr__nfet_01v8 w=5 l=1
.ends s2d

.subckt la_stage inp inn outp outn nbias vdd vss
X0 outn inp tail vsubs sky130_fd_pr__nfet_01v8 w=20 l=0.15
X1 tail inn outp vsubs sky130_fd_pr__nfet_01v8 w=20 l=0.15
X2 vss nbias tail vsubs sky130_fd_pr__nfet_01v8 w=10 l=1
.ends la_stage

* MS's nets in a cell that is not searched
.subckt other in nf sms
X0 in nf sms sms sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
