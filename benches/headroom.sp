oshtia headroom: least VDS - VDSAT in the signal path, dark to full light
.include ../cells/oshtia_rx.spice
.include board.inc
.include supply.inc

ipd pdbias in dc 0
xdut in pdbias outp outn los iref vdd vss oshtia_rx

.options klu

.control
* every finger of the signal path, found by its terminals in tools/headroom.tcl
.include headroom_devices.inc

save v(in) v(pdbias) v(xdut.gate) v(xdut.x) v(xdut.xcore.tia_out) v(xdut.xcore.c0p)
foreach device $devices
  save @m.xdut.xcore.{$device}[vds] @m.xdut.xcore.{$device}[vdsat]
end

* dc photocurrent 0 to 500 uA
dc ipd 0 500u 125u

* vdsat comes as a magnitude for both device types, and so does vds unless
* an extraction swapped drain and source, which makes it negative
let margin = 10
foreach device $devices
  let each = abs(@m.xdut.xcore.{$device}[vds]) - @m.xdut.xcore.{$device}[vdsat]
  let least = vecmin(each)
  let least_mv = 1000 * least
  echo "$device: $&least_mv mV"
  if least < margin
    let margin = least
  end
end
let margin_mv = 1000 * margin
echo "margin_mv = $&margin_mv"

* the photodiode's least reverse bias, its cathode fed through pd_filter
let pd_bias_mv = 1000 * vecmin(v(pdbias) - v(in))
echo "pd_bias_mv = $&pd_bias_mv"

* operating points for the datasheet, dark and at 500 uA
let node_in = v(in)
let node_gate = v(xdut.gate)
let node_x = v(xdut.x)
let node_out = v(xdut.xcore.tia_out)
let node_c0 = v(xdut.xcore.c0p)
print node_in node_gate node_x node_out node_c0
.endc
.end
