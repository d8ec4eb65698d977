* board pins of one channel but its outputs: photodiode, reference pad, los
* the supply and the reference current are the bench's own, steady or ramped

* photodiode, cathode on the chip's pdbias pin: 1 pF, 100 MOhm shunt
cpd in pdbias 1p
rpd pdbias in 100meg

* bench reference current pad
cref iref 0 0.5p

* los pin, a logic input and its board wire
cloadlos los 0 100f
