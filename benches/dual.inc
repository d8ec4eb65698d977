* board around two channels: photodiodes, reference pads, los pins and pads
.include pad_load.inc

* photodiodes, cathodes on the chip's pdbias pins: 1 pF,
* 100 MOhm shunt
cpd1 in1 pdbias1 1p
rpd1 pdbias1 in1 100meg
cpd2 in2 pdbias2 1p
rpd2 pdbias2 in2 100meg

* reference current pads; supply.inc feeds iref, the second channel has its own
cref1 iref 0 0.5p
cref2 iref2 0 0.5p
iref2 vdd iref2 50u

* los pins
cloadlos1 los1 0 100f
cloadlos2 los2 0 100f

* pads
xloadp1 padp1 vdd_pad pad_load
xloadn1 padn1 vdd_pad pad_load
xloadp2 padp2 vdd_pad pad_load
xloadn2 padn2 vdd_pad pad_load

* the second channel's decoupling; supply.inc holds the first's
xdecap2 vdd vss decap
