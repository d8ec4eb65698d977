* run at tt, 1.8 v, 27 c
.include cells.spice
.subckt oshtia_core in outp outn iref sense boost gate fb x vdd vss
xrgc in sense x boost gate nbias pbias vdd vss rgc_input
xfb x fb tia_out nbias vdd vss fb_amp
cw_in in vss 30f
.ends oshtia_core
.subckt oshtia_rx in outp outn iref vdd vss
xcore in outp outn iref in gate gate x x vdd vss oshtia_core
.ends oshtia_rx
rpd vpd in 100meg
ipd vpd in dc 5u ac 1
xdut in outp outn iref vdd 0 oshtia_rx
.control
noise v(xdut.xcore.c0p, xdut.xcore.c0n) ipd dec 20 1k 350meg 1
let z = 100
.endc
.end
