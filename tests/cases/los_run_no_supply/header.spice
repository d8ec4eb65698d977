* ff_hot
.temp 125
.param vdd=high
