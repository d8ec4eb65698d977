* supply and ground pins through their bond wires, the reference current and
* the channel's decoupling on the chip, behind the board's supply vdd_pad. The
* board's ground is node 0.
rsup vdd_pad vdd_bond 0.2
lsup vdd_bond vdd 1n
rgnd vss vss_bond 0.2
lgnd vss_bond 0 1n
iref vdd iref 50u
xdecap vdd vss decap
