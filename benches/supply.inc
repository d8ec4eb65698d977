* the board's steady supply, the chip's pins and decoupling behind it
vsup vdd_pad 0 {vdd}
.include pins_supply.inc
