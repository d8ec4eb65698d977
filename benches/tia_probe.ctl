*ng_script Tian probe of the TIA loop at the light of $light, least margin into pm_tia;
* sourced by benches/loops.sp and benches/tia_loop.sp, which set benches to the
* folder of the decks
alterparam vac_tia=1
reset
ac dec 20 1 20g
let v1 = v(fb)
let i1 = i(vtia)
set first = $curplot
alterparam vac_tia=0
alterparam iac_tia=1
reset
ac dec 20 1 20g
let t = -1 / (1 - 1 / (2 * ({$first}.i1 * v(fb) - {$first}.v1 * i(vtia)) + {$first}.v1 + i(vtia)))
let mag = db(t)
let ph = 180 * cph(t) / pi
source $benches/margin.ctl
let pm = margin
let low = mag[0]
echo "tia loop at $light: dc gain $&low dB, least margin $&pm deg at $&margin_hz Hz"
if pm < pm_tia
  let pm_tia = pm
end
alterparam iac_tia=0
