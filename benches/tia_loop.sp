oshtia tia_loop: phase margin of the TIA loop alone by a Tian probe, for the supply rows
.include ../cells/oshtia_rx.spice
.include board.inc
.include supply.inc
.param vac_tia=0 iac_tia=0 light=5u

ipd pdbias in dc {light}
xdut in pdbias outp outn los iref in gate gate fb x corrp corrn corrp corrn nbias vdd vss oshtia_core

* probe: series source from the driving side, shunt current into it
vtia fb x dc 0 ac {vac_tia}
itia vss fb dc 0 ac {iac_tia}

.control
* the sourced scripts do not see $ROOT, which signoff writes into the deck
set benches = "$ROOT/benches"
let pm_tia = 360

* mean light of 10 uApp and of 500 uApp
foreach light 5u 250u
  alterparam light=$light
  source $benches/tia_probe.ctl
end

echo "tia_pm_deg = $&pm_tia"
.endc
.end
