* fb_amp: shunt-feedback amplifier of the TIA
* nbias feeds the fixed part of the M3 current, which keeps the loop bandwidth
* from spreading with R3 and the supply over the corners.
.subckt fb_amp x fb out nbias vdd vss

* input follower, own p-well
xm2 vdd x n2 n2 sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ near threshold, keeps X low
xr2 n2 vss vss sky130_fd_pr__res_high_po w=0.69 l=5.25 $ 3 kOhm, about 220 uA

* gain stage
xm3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ near threshold, about 125 uA
xr3 vdd n3 vss sky130_fd_pr__res_high_po w=0.35 l=29.14 $ 30 kOhm
* A MOS capacitor rather than MIM sets the dominant pole, because its value does
* not move with the cap corner and the MIM spread would widen the loop bandwidth spread.
xcc vdd n3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=7.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ dominant pole, 57 deg or more

* M3 current source
xm3n g3 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA copy of nbias
xm3m g3 g3 s3m vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ master
xr3m vdd s3m vss sky130_fd_pr__res_high_po w=0.69 l=15.68 $ 7.9 kOhm degeneration
xm3s n3 g3 s3s vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 2.5 x master
xr3s vdd s3s vss sky130_fd_pr__res_high_po w=0.69 l=5.6 $ 3.2 kOhm, low noise into n3
xc3 vdd g3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filters the master noise

* output follower
* PMOS so that the output can sit at X, inside the converter window; body at source.
xm4 vss n3 out out sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ wide, keeps n3 up at full light
xr4 vdd out vss sky130_fd_pr__res_high_po w=2.85 l=6.63 $ 900 Ohm pull-up

* feedback
xrf out fb vss sky130_fd_pr__res_high_po w=1.41 l=1 $ 508 Ohm at tt

* wire estimates
cwn2 n2 vss 5f $ wire
cwn3 n3 vss 5f $ wire
.ends fb_amp
