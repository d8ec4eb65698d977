oshtia model fit: the fitted model
.param vdd=high
.temp 125
