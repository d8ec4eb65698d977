oshtia eye: PRBS7 at 500 Mb/s through the whole chain
.include ../cells/oshtia_rx.spice
.include board.inc
.include supply.inc
.include prbs7.inc
.param ipp=10u

* light: ipp times the 0 to 1 pattern, mean ipp/2 at the operating point
xpattern bits 0 prbs7_pattern
gpd pdbias in bits 0 {ipp}
xdut in pdbias outp outn los iref vdd vss oshtia_rx

* The 50 ps step ceiling and KLU keep every eye figure within 0.2 % and 0.002 UI
* of a run at a 10 ps ceiling (tt and ss_hot), in a quarter of its CPU time.
.options klu

.control
save v(outp) v(outn) v(vdd) i(vsup) v(los)
tran 10p 512n 0 50p

let outp = v(outp)
let outn = v(outn)
let vsup = v(vdd)
let isup = -i(vsup)
let los = v(los)
set wr_singlescale
set wr_vecnames
wrdata eye.dat outp outn vsup isup los
.endc
.end
