oshtia pair_coupling: crosstalk between the two drawn RGC cores
.include ../cells/bias.spice
.include ../cells/rgc_input.spice
.include ../cells/fb_amp.spice
.include ../cells/rgc_pair.spice
.include ../cells/s2d.spice
.include ../cells/decap.spice
.include ../cells/pd_filter.spice
.include supply.inc
.param drive1=1 drive2=0

* photodiodes at the mean light of a 10 uApp signal, 1 pF and 100 MOhm each,
* cathodes on each channel's filtered pdbias
ipd1 pdbias1 in1 dc 5u ac {drive1}
ipd2 pdbias2 in2 dc 5u ac {drive2}
cpd1 in1 pdbias1 1p
rpd1 pdbias1 in1 100meg
cpd2 in2 pdbias2 1p
rpd2 pdbias2 in2 100meg
xpdf1 pdbias1 vdd vss pd_filter
xpdf2 pdbias2 vdd vss pd_filter
cw_pdbias1 pdbias1 vss 30f
cw_pdbias2 pdbias2 vss 30f

* a bias cell and 50 uA for each channel, channel 1's reference from supply.inc
iref2 vdd iref2 50u
xbias1 iref nbias1 pbias1 vdd vss bias
xbias2 iref2 nbias2 pbias2 vdd vss bias

* both TIAs closed as in a channel: sense on in, boost on gate, fb on x
* the second channel's decoupling; supply.inc holds the first's
xdecap2 vdd vss decap

xpair in1 in1 x1 gate1 gate1 x1 out1 nbias1 pbias1 in2 in2 x2 gate2 gate2 x2 out2 nbias2 pbias2 vdd vss rgc_pair

* converters as the next stage, and the chain's estimated wires outside the core
xs2d1 out1 c1p c1n corr1p corr1n nbias1 vdd vss s2d
xs2d2 out2 c2p c2n corr2p corr2n nbias2 vdd vss s2d
cw_in1 in1 vss 30f
cw_in2 in2 vss 30f
cw_tia1 out1 vss 20f
cw_tia2 out2 vss 20f

.control
* Both directions print under one name, so that each is held to the limit. A reset
* drops the first sweep's measures, so each sweep prints its own. The coupling is
* the victim's converter output, differential as the limiting stages see it, over
* the aggressor's own, at its worst from 1 to 500 MHz.

* channel 1 lit
ac dec 40 1meg 500meg
let ratio = db((v(c2p) - v(c2n)) / (v(c1p) - v(c1n)))
let zt = db(v(out1))
meas ac coupling12 max ratio from=1e6 to=500e6
meas ac zt1 find zt at=50e6
echo "coupling_db = $&coupling12"
echo "tia_dbohm = $&zt1"

* channel 2 lit
alterparam drive1=0
alterparam drive2=1
reset
ac dec 40 1meg 500meg
let ratio = db((v(c1p) - v(c1n)) / (v(c2p) - v(c2n)))
let zt = db(v(out2))
meas ac coupling21 max ratio from=1e6 to=500e6
meas ac zt2 find zt at=50e6
echo "coupling_db = $&coupling21"
echo "tia_dbohm = $&zt2"
.endc
.end
