oshtia dual_eye: one channel's eye with the other running, on shared supply pins
.include ../cells/oshtia_rx.spice
.include ../cells/decap.spice
.include dual.inc
.include supply.inc
.include prbs7.inc
.param victim=10u aggressor=500u

* channel 2 is the victim; channel 1's PRBS7 runs 64 bits behind it
xvictim_bits vbits 0 prbs7_pattern
xaggressor_bits abits 0 prbs7_pattern delay=128n
gpd2 pdbias2 in2 vbits 0 {victim}
gpd1 pdbias1 in1 abits 0 {aggressor}
xdut in1 in2 pdbias1 pdbias2 padp1 padn1 padp2 padn2 los1 los2 iref iref2 vdd vss oshtia_dual

.options klu

.control
save v(padp2) v(padn2) v(xdut.outp2) v(xdut.outn2) v(vdd_pad) i(vsup) v(los2)
tran 10p 512n 0 50p

let padp = v(padp2)
let padn = v(padn2)
let outp = v(xdut.outp2)
let outn = v(xdut.outn2)
let vsup = v(vdd_pad)
let isup = -i(vsup)
let los = v(los2)
set wr_singlescale
set wr_vecnames
wrdata dual_pads.dat padp padn vsup isup los
wrdata dual_outs.dat outp outn vsup isup los
.endc
.end
