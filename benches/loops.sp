oshtia loops: phase margins of the rgc, tia and offset loops by Tian probes
.include ../cells/oshtia_rx.spice
.include board.inc
.include supply.inc
.param vac_rgc=0 iac_rgc=0 vac_tia=0 iac_tia=0 vac_os=0 iac_os=0 light=5u

ipd pdbias in dc {light}
xdut in pdbias outp outn los iref in boost gate fb x os_corrp os_corrn corrp corrn nbias vdd vss oshtia_core

* probes: series source from the driving side, shunt current into it
vrgc boost gate dc 0 ac {vac_rgc}
irgc vss boost dc 0 ac {iac_rgc}
vtia fb x dc 0 ac {vac_tia}
itia vss fb dc 0 ac {iac_tia}

* offset loop is differential, so both lines are driven in antiphase
vosp os_corrp corrp dc 0 ac {vac_os}
vosn os_corrn corrn dc 0 ac {vac_os} 180
iosp vss os_corrp dc 0 ac {iac_os}
iosn vss os_corrn dc 0 ac {iac_os} 180

.control
* the sourced scripts do not see $ROOT, which signoff writes into the deck
set benches = "$ROOT/benches"
let pm_rgc = 360
let pm_tia = 360
let pm_os = 360

* mean light of 10 uApp and of 500 uApp
foreach light 5u 250u
  alterparam light=$light

  * rgc loop
  alterparam vac_rgc=1
  reset
  ac dec 20 1 20g
  let v1 = v(boost)
  let i1 = i(vrgc)
  set first = $curplot
  alterparam vac_rgc=0
  alterparam iac_rgc=1
  reset
  ac dec 20 1 20g
  let t = -1 / (1 - 1 / (2 * ({$first}.i1 * v(boost) - {$first}.v1 * i(vrgc)) + {$first}.v1 + i(vrgc)))
  let mag = db(t)
  let ph = 180 * cph(t) / pi
  source $benches/margin.ctl
  let pm = margin
  let low = mag[0]
  echo "rgc loop at $light: dc gain $&low dB, least margin $&pm deg at $&margin_hz Hz"
  if pm < pm_rgc
    let pm_rgc = pm
  end
  alterparam iac_rgc=0

  * tia loop
  source $benches/tia_probe.ctl

  * offset loop, differential half quantities
  alterparam vac_os=1
  reset
  ac dec 20 1 20g
  let v1 = (v(os_corrp) - v(os_corrn)) / 2
  let i1 = (i(vosp) - i(vosn)) / 2
  set first = $curplot
  alterparam vac_os=0
  alterparam iac_os=1
  reset
  ac dec 20 1 20g
  let v2 = (v(os_corrp) - v(os_corrn)) / 2
  let i2 = (i(vosp) - i(vosn)) / 2
  let t = -1 / (1 - 1 / (2 * ({$first}.i1 * v2 - {$first}.v1 * i2) + {$first}.v1 + i2))
  let mag = db(t)
  let ph = 180 * cph(t) / pi
  source $benches/margin.ctl
  let pm = margin
  let low = mag[0]
  echo "offset loop at $light: gain at 1 Hz $&low dB, least margin $&pm deg at $&margin_hz Hz"
  if pm < pm_os
    let pm_os = pm
  end
  alterparam iac_os=0
end

echo "rgc_pm_deg = $&pm_rgc"
echo "tia_pm_deg = $&pm_tia"
echo "offset_pm_deg = $&pm_os"
.endc
.end
