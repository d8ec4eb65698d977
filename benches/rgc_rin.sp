oshtia rgc_rin: low-frequency input resistance of the RGC stage alone
.include ../cells/bias.spice
.include ../cells/decap.spice
.include ../cells/rgc_input.spice
.include ../cells/pd_filter.spice
.include supply.inc

* photodiode, dark, on its filtered cathode supply, and the test current
cpd in pdbias 1p
rpd pdbias in 100meg
xpdf pdbias vdd vss pd_filter
itest 0 in dc 0 ac 1

* X held at its level in the closed TIA, through the feedback resistor's value
vx xs vss {vdd - 0.44}
rx xs x 600

xbias iref nbias pbias vdd vss bias
xrgc in in x gate gate nbias pbias vdd vss rgc_input

.control
ac dec 20 100k 1g
let zin = mag(v(in))
meas ac rin_1m_ohm find zin at=1e6
meas ac rin_50m_ohm find zin at=50e6
echo "rin_1m_ohm = $&rin_1m_ohm"
echo "rin_50m_ohm = $&rin_50m_ohm"
.endc
.end
