oshtia offset: residual output offset with the offset loop closed
.include ../cells/oshtia_rx.spice
.include board.inc
.include supply.inc
.param vac_os=0 iac_os=0

* dark input, so that only mismatch moves the output
ipd pdbias in dc 0
xdut in pdbias outp outn los iref in gate gate x x os_corrp os_corrn corrp corrn nbias vdd vss oshtia_core

* offset loop probes, shorts at dc
vosp os_corrp corrp dc 0 ac {vac_os}
vosn os_corrn corrn dc 0 ac {vac_os} 180
iosp vss os_corrp dc 0 ac {iac_os}
iosn vss os_corrn dc 0 ac {iac_os} 180

.options klu

.control
op
let vos_mv = 1000 * (v(outp) - v(outn))
let conv_mv = 1000 * (v(xdut.c0p) - v(xdut.c0n))
echo "vos_mv = $&vos_mv"
echo "conv_offset_mv = $&conv_mv"

* offset loop gain at 1 Hz, differential Tian probe
alterparam vac_os=1
reset
ac lin 1 1 1
let v1 = (v(os_corrp) - v(os_corrn)) / 2
let i1 = (i(vosp) - i(vosn)) / 2
set first = $curplot
alterparam vac_os=0
alterparam iac_os=1
reset
ac lin 1 1 1
let v2 = (v(os_corrp) - v(os_corrn)) / 2
let i2 = (i(vosp) - i(vosn)) / 2
let t = -1 / (1 - 1 / (2 * ({$first}.i1 * v2 - {$first}.v1 * i2) + {$first}.v1 + i2))
let loop_gain = mag(t)
echo "loop_gain = $&loop_gain"
.endc
.end
