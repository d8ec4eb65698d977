* board around one receiver: photodiode, reference pad, output and los loads
* the supply and the reference current are the bench's own, steady or ramped

* photodiode bias, apart so that photocurrent is not counted as supply power
vpdbias vpd 0 {vdd}

* bench reference current pad
cref iref 0 0.5p

* photodiode, cathode on vpd: 1 pF, 100 MOhm shunt
cpd in 0 1p
rpd vpd in 100meg

* output loads, 200 fF per side
cloadp outp 0 200f
cloadn outn 0 200f

* los pin, a logic input and its board wire
cloadlos los 0 100f
