* ff_hot
.temp 125
.param vdd=1.89
