oshtia ac: transimpedance, bandwidth and low corner of the chain
.include ../cells/oshtia_rx.spice
.include board.inc
.include supply.inc

* mean light of a 10 uApp signal
ipd pdbias in dc 5u ac 1

* current meter between the board and the receiver pin, for the input impedance
vrin in pin dc 0
xdut pin pdbias outp outn los iref vdd vss oshtia_rx

.options klu

.control
ac dec 40 10k 5g

* transimpedance of tia and converter
let zconv = (v(xdut.xcore.c0p) - v(xdut.xcore.c0n))
let zdb = db(zconv)
meas ac z50_dbohm find zdb at=50e6
let zref = z50_dbohm - 3
meas ac bw_hz when zdb=$&zref fall=last
let bw_mhz = bw_hz / 1e6

* low corner of the whole chain
let zall = db(v(outp) - v(outn))
meas ac zall50 find zall at=50e6
let zallref = zall50 - 3
meas ac lf_hz when zall=$&zallref rise=1
let lf_khz = lf_hz / 1e3

* block gains at 50 MHz
let ztia = db(v(xdut.xcore.tia_out))
meas ac tia_dbohm find ztia at=50e6
let gla = db((v(outp) - v(outn)) / (v(xdut.xcore.c0p) - v(xdut.xcore.c0n)))
meas ac la_gain_db find gla at=50e6
let la_gain = 10^(la_gain_db / 20)
let peak = vecmax(zdb) - z50_dbohm
let conv_gain = 10^((z50_dbohm - tia_dbohm) / 20)

* input impedance of the receiver alone, without the photodiode
let rin = mag(v(pin) / i(vrin))
meas ac rin_1m_ohm find rin at=1e6
meas ac rin_50m_ohm find rin at=50e6
meas ac rin_350m_ohm find rin at=350e6

echo "z50_dbohm = $&z50_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "lf_khz = $&lf_khz"
echo "tia_dbohm = $&tia_dbohm"
echo "conv_gain = $&conv_gain"
echo "la_gain = $&la_gain"
echo "peaking_db = $&peak"
echo "rin_1m_ohm = $&rin_1m_ohm"
echo "rin_50m_ohm = $&rin_50m_ohm"
echo "rin_350m_ohm = $&rin_350m_ohm"

* curves for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata ac.dat zdb rin

* Input-referred supply sensitivity: the converter output per volt between the
* chip's vdd and vss pins, over the transimpedance at 50 MHz, in uA per mV.
* Vectors stay in the plot of their analysis, so the transimpedance goes on as
* a string.
set z50 = "$&z50_dbohm"
alter @ipd[acmag] = 0
alter @vsup[acmag] = 1
ac dec 40 10k 400meg
let sens = 1e3 * mag((v(xdut.xcore.c0p) - v(xdut.xcore.c0n)) / (v(vdd) - v(vss))) / 10^($z50 / 20)
meas ac supply_100k_ua_per_mv find sens at=100e3
meas ac supply_1m_ua_per_mv find sens at=1e6
meas ac supply_10m_ua_per_mv find sens at=10e6
meas ac supply_100m_ua_per_mv find sens at=100e6
meas ac supply_350m_ua_per_mv find sens at=350e6
* the grid's points from 1 to 350 MHz, which the figures at both ends
* interpolate to
let band = (real(frequency) ge 1e6) * (real(frequency) le 350e6)
let supply_max_ua_per_mv = vecmax(sens * band)
if supply_1m_ua_per_mv > supply_max_ua_per_mv
  let supply_max_ua_per_mv = supply_1m_ua_per_mv
end
if supply_350m_ua_per_mv > supply_max_ua_per_mv
  let supply_max_ua_per_mv = supply_350m_ua_per_mv
end
echo "supply_100k_ua_per_mv = $&supply_100k_ua_per_mv"
echo "supply_1m_ua_per_mv = $&supply_1m_ua_per_mv"
echo "supply_10m_ua_per_mv = $&supply_10m_ua_per_mv"
echo "supply_100m_ua_per_mv = $&supply_100m_ua_per_mv"
echo "supply_350m_ua_per_mv = $&supply_350m_ua_per_mv"
echo "supply_max_ua_per_mv = $&supply_max_ua_per_mv"

* supply gains along the path, each against the chip's vdd - vss
let vchip = v(vdd) - v(vss)
let gain_x = mag((v(xdut.x) - v(vss)) / vchip)
let gain_tia = mag((v(xdut.xcore.tia_out) - v(vss)) / vchip)
let gain_in = mag((v(pin) - v(vss)) / vchip)
let gain_conv = mag((v(xdut.xcore.c0p) - v(xdut.xcore.c0n)) / vchip)
meas ac supply_x_1m find gain_x at=1e6
meas ac supply_x_10m find gain_x at=10e6
meas ac supply_x_100m find gain_x at=100e6
meas ac supply_x_250m find gain_x at=250e6
meas ac supply_tia_1m find gain_tia at=1e6
meas ac supply_tia_10m find gain_tia at=10e6
meas ac supply_tia_100m find gain_tia at=100e6
meas ac supply_tia_250m find gain_tia at=250e6
meas ac supply_in_1m find gain_in at=1e6
meas ac supply_in_10m find gain_in at=10e6
meas ac supply_in_100m find gain_in at=100e6
meas ac supply_in_250m find gain_in at=250e6
meas ac supply_conv_1m find gain_conv at=1e6
meas ac supply_conv_10m find gain_conv at=10e6
meas ac supply_conv_100m find gain_conv at=100e6
meas ac supply_conv_250m find gain_conv at=250e6
.endc
.end
