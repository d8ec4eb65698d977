oshtia chan: PRBS7 at 500 Mb/s through the channel to its pads
.include ../cells/oshtia_rx.spice
.include pins.inc
.include pads.inc
.include prbs7.inc
.param ipp=10u ripple_mhz=1 ripple_vpp=0 step_mv=0

* board's supply, with a sine and a step for the supply records
* The sine rises through vdd at 385 ns, the middle of the measured PRBS7 period,
* so that a ripple slower than the period sweeps it on its steepest part. The
* step comes at 300 ns, inside the measured period.
.param ripple_hz={ripple_mhz * 1e6}
.param ripple_phase={-360 * ripple_hz * 385e-9}
vsup vdd_board 0 dc {vdd} sin({vdd} {ripple_vpp / 2} {ripple_hz} 0 0 {ripple_phase})
vstep vdd_pad vdd_board dc 0 pwl(0 0 300n 0 301n {step_mv * 1e-3})
.include pins_supply.inc

* light: ipp times the 0 to 1 pattern, mean ipp/2 at the operating point
xpattern bits 0 prbs7_pattern
gpd pdbias in bits 0 {ipp}
xdut in pdbias padp padn los iref vdd vss oshtia_chan

.options klu

* The far-end terminations hang on the supply's source, so the supply current
* holds the driver's whole tail.
.control
save v(padp) v(padn) v(vdd_pad) i(vsup) v(los)
tran 10p 512n 0 50p

let padp = v(padp)
let padn = v(padn)
let vsup = v(vdd_pad)
let isup = -i(vsup)
let los = v(los)
set wr_singlescale
set wr_vecnames
wrdata chan.dat padp padn vsup isup los
.endc
.end
