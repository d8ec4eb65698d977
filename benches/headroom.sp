oshtia headroom: least VDS - VDSAT in the signal path, dark to full light
.include ../cells/oshtia_rx.spice
.include board.inc
.include supply.inc

ipd vpd in dc 0
xdut in outp outn iref vdd 0 oshtia_rx

.control
set devices = ( xrgc.xm1.msky130_fd_pr__nfet_01v8 xrgc.xmb.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xrgc.xms.msky130_fd_pr__nfet_01v8 xrgc.xmp.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xfb.xm2.msky130_fd_pr__nfet_01v8 xfb.xm3.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xfb.xm3p.msky130_fd_pr__pfet_01v8 xfb.xm4.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xfb.xm3k.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xs2d.xm1.msky130_fd_pr__nfet_01v8 xs2d.xm2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xs2d.xm3.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xla1.xm1.msky130_fd_pr__nfet_01v8 xla1.xm2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xla1.xm3.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xla2.xm1.msky130_fd_pr__nfet_01v8 xla2.xm2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xla2.xm3.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xla3.xm1.msky130_fd_pr__nfet_01v8 xla3.xm2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xla3.xm3.msky130_fd_pr__nfet_01v8 )

save v(in) v(xdut.gate) v(xdut.x) v(xdut.xcore.tia_out) v(xdut.xcore.c0p)
foreach device $devices
  save @m.xdut.xcore.{$device}[vds] @m.xdut.xcore.{$device}[vdsat]
end

* dc photocurrent 0 to 500 uA
dc ipd 0 500u 125u

* vds and vdsat come as magnitudes for both device types
let margin = 10
foreach device $devices
  let each = @m.xdut.xcore.{$device}[vds] - @m.xdut.xcore.{$device}[vdsat]
  let least = vecmin(each)
  let least_mv = 1000 * least
  echo "$device: $&least_mv mV"
  if least < margin
    let margin = least
  end
end
let margin_mv = 1000 * margin
echo "margin_mv = $&margin_mv"

* operating points for the datasheet, dark and at 500 uA
let node_in = v(in)
let node_gate = v(xdut.gate)
let node_x = v(xdut.x)
let node_out = v(xdut.xcore.tia_out)
let node_c0 = v(xdut.xcore.c0p)
print node_in node_gate node_x node_out node_c0
.endc
.end
