* steady supply through its bond wire resistance, and the reference current
vsup vdd_pad 0 {vdd}
rsup vdd_pad vdd 0.2
iref vdd iref 50u
