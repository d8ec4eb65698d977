oshtia dual_ac: AC crosstalk between two channels on shared supply pins
.include ../cells/oshtia_rx.spice
.include ../cells/decap.spice
.include dual.inc
.include supply.inc
.param light1=250u light2=5u drive1=0 drive2=0

* means of a 500 uApp and a 10 uApp signal
ipd1 pdbias1 in1 dc {light1} ac {drive1}
ipd2 pdbias2 in2 dc {light2} ac {drive2}
xdut in1 in2 pdbias1 pdbias2 padp1 padn1 padp2 padn2 los1 los2 iref iref2 vdd vss oshtia_dual

* KLU gives the same figures in four fifths of the time.
.options klu

.control
* The victim's converter output from the aggressor's light, over its output
* from its own light, at its worst from 1 to 350 MHz. Each direction prints
* under one name, so that both are judged. The grid stops short of 350 MHz,
* which the figure at 350 MHz interpolates to.
foreach victim 2 1
  if $victim = 2
    alterparam light1=250u
    alterparam light2=5u
    set aggressor = 1
  else
    alterparam light1=5u
    alterparam light2=250u
    set aggressor = 2
  end

  alterparam drive$aggressor=1
  reset
  ac dec 40 1meg 400meg
  let cross = v(xdut.c0p$victim) - v(xdut.c0n$victim)
  set first = $curplot
  alterparam drive$aggressor=0
  alterparam drive$victim=1
  reset
  ac dec 40 1meg 400meg
  let own = v(xdut.c0p$victim) - v(xdut.c0n$victim)
  let xt = db({$first}.cross / own)
  meas ac xt_grid max xt from=1e6 to=350e6
  meas ac xt_350 find xt at=350e6
  let xtalk_db = xt_grid
  if xt_350 > xt_grid
    let xtalk_db = xt_350
  end
  echo "xtalk_db = $&xtalk_db"
  alterparam drive$victim=0
end
.endc
.end
