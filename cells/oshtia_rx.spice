* oshtia_rx: one receiver channel, leaf blocks and estimated wire loads
.include bias.spice
.include rgc_input.spice
.include fb_amp.spice
.include s2d.spice
.include la_stage.spice
.include offset_loop.spice
.include los_detector.spice
.include cml_driver.spice
.include pd_filter.spice

* the channel around its RGC core, the offset loop open at its break ports
.subckt oshtia_rest tia_out c0p c0n outp outn los iref nbias pbias os_corrp os_corrn corrp corrn vdd vss

* bias lines
xbias iref nbias pbias vdd vss bias

* converter and limiting chain
xs2d tia_out c0p c0n corrp corrn nbias vdd vss s2d
xla1 c0p c0n c1p c1n nbias vdd vss la_stage
xla2 c1p c1n c2p c2n nbias vdd vss la_stage
xla3 c2p c2n outp outn nbias vdd vss la_stage

* offset loop
xos outp outn os_corrp os_corrn nbias vdd vss offset_loop

* loss of signal, on the first stage
xlos c1p c1n los nbias vdd vss los_detector

* estimated wire loads
cw_tia tia_out vss 20f
cw_c0p c0p vss 15f
cw_c0n c0n vss 15f
cw_c1p c1p vss 15f
cw_c1n c1n vss 15f
cw_c2p c2p vss 15f
cw_c2n c2n vss 15f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_corrp corrp vss 20f
cw_corrn corrn vss 20f
cw_los los vss 20f
cw_nbias nbias vss 70f
cw_pbias pbias vss 30f
.ends oshtia_rest

* every loop open at its break ports, for the stability benches
.subckt oshtia_core in pdbias outp outn los iref sense boost gate fb x os_corrp os_corrn corrp corrn nbias vdd vss

* tia
xpdf pdbias vdd vss pd_filter
xrgc in sense x boost gate nbias pbias vdd vss rgc_input
xfb x fb tia_out nbias vdd vss fb_amp
cw_in in vss 30f
cw_x x vss 10f
cw_pdbias pdbias vss 30f

xrest tia_out c0p c0n outp outn los iref nbias pbias os_corrp os_corrn corrp corrn vdd vss oshtia_rest
.ends oshtia_core

* the receiver: rgc, tia and offset loops closed
.subckt oshtia_rx in pdbias outp outn los iref vdd vss
xcore in pdbias outp outn los iref in gate gate x x corrp corrn corrp corrn nbias vdd vss oshtia_core
.ends oshtia_rx

* the channel for the board: the receiver, its outputs into the CML driver,
* squelched while los is high
.subckt oshtia_chan in pdbias padp padn los iref vdd vss
xcore in pdbias outp outn los iref in gate gate x x corrp corrn corrp corrn nbias vdd vss oshtia_core
xdrv outp outn padp padn los nbias vdd vss cml_driver
.ends oshtia_chan

* two channels on one pair of supply pins, their RGC cores drawn as one cell
.subckt oshtia_dual in1 in2 pdbias1 pdbias2 padp1 padn1 padp2 padn2 los1 los2 iref1 iref2 vdd vss
xpdf1 pdbias1 vdd vss pd_filter
xpdf2 pdbias2 vdd vss pd_filter
xpair in1 in1 x1 gate1 gate1 x1 tia1 nbias1 pbias1 in2 in2 x2 gate2 gate2 x2 tia2 nbias2 pbias2 vdd vss rgc_pair
cw_in1 in1 vss 30f
cw_x1 x1 vss 10f
cw_in2 in2 vss 30f
cw_x2 x2 vss 10f
cw_pdbias1 pdbias1 vss 30f
cw_pdbias2 pdbias2 vss 30f

xrest1 tia1 c0p1 c0n1 outp1 outn1 los1 iref1 nbias1 pbias1 corrp1 corrn1 corrp1 corrn1 vdd vss oshtia_rest
xdrv1 outp1 outn1 padp1 padn1 los1 nbias1 vdd vss cml_driver
xrest2 tia2 c0p2 c0n2 outp2 outn2 los2 iref2 nbias2 pbias2 corrp2 corrn2 corrp2 corrn2 vdd vss oshtia_rest
xdrv2 outp2 outn2 padp2 padn2 los2 nbias2 vdd vss cml_driver
.ends oshtia_dual
