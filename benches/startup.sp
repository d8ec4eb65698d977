oshtia startup: settling after a supply ramp from zero, dark input
.include ../cells/oshtia_rx.spice
.include board.inc

* supply and reference ramp from zero in 10 us
vsup vdd_pad 0 pwl(0 0 10u {vdd})
rsup vdd_pad vdd_bond 0.2
lsup vdd_bond vdd 1n
rgnd vss vss_bond 0.2
lgnd vss_bond 0 1n
xdecap vdd vss decap
iref vdd iref pwl(0 0 10u 50u)

* dc light of a 10 uApp signal's mean, no data
ipd pdbias in pwl(0 0 10u 5u)
xdut in pdbias outp outn los iref vdd vss oshtia_rx

.options klu

.control
save v(outp) v(outn) v(xdut.xcore.tia_out) v(xdut.corrp) v(xdut.corrn)
tran 20n 150u 0 20n

* a signal settles once it stays within 5 mV of its final value
let out = v(outp) - v(outn)
let tia = v(xdut.xcore.tia_out)
let corr = v(xdut.corrp) - v(xdut.corrn)
let n = length(out) - 1
let eout = abs(out - out[n])
let etia = abs(tia - tia[n])
let ecorr = abs(corr - corr[n])
meas tran t_out when eout=5m cross=last
meas tran t_tia when etia=5m cross=last
meas tran t_corr when ecorr=5m cross=last
let settle = t_out
if t_tia > settle
  let settle = t_tia
end
if t_corr > settle
  let settle = t_corr
end
let settle_us = 1e6 * settle
let out_us = 1e6 * t_out
let tia_us = 1e6 * t_tia
let corr_us = 1e6 * t_corr
echo "settle_out_us = $&out_us"
echo "settle_tia_us = $&tia_us"
echo "settle_corr_us = $&corr_us"
echo "settle_us = $&settle_us"
.endc
.end
