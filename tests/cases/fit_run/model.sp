oshtia model fit: the fitted model
.param vdd=1.71
.temp 125
.include board.inc
.include supply.inc
.include oshtia_fit.inc
