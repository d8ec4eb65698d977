oshtia noise: input-referred noise of the tia and converter
.include ../cells/oshtia_rx.spice
.include board.inc
.include supply.inc

* mean light of a 10 uApp signal
ipd pdbias in dc 5u ac 1
xdut in pdbias outp outn los iref vdd vss oshtia_rx

.control
ac lin 1 50e6 50e6
let z50 = mag(v(xdut.xcore.c0p) - v(xdut.xcore.c0n))
set zplot = $curplot

* No klu here, it breaks .noise. A decade sweep stops at its last point below the
* stop frequency, so 68 points a decade are used: they put that point at 350.04 MHz.
noise v(xdut.xcore.c0p, xdut.xcore.c0n) ipd dec 68 1k 350.1meg 1

* converter output noise over the band, referred by the gain at 50 MHz
setplot noise2
let z = {$zplot}.z50
let in_rms_na = 1e9 * onoise_total / z
echo "in_rms_na = $&in_rms_na"

* every source with the gain, for the shares in tools/noise.tcl
set filetype = ascii
write noise_sources.raw all

* referred density at single frequencies, pA per root Hz
setplot noise1
let dens = 1e12 * onoise_spectrum / {$zplot}.z50
let d1k = dens[0]
let d10k = dens[68]
let d100k = dens[136]
let d1meg = dens[204]
let d10meg = dens[272]
let f10meg = frequency[272]
echo "density_1k_pa = $&d1k"
echo "density_10k_pa = $&d10k"
echo "density_100k_pa = $&d100k"
echo "density_1meg_pa = $&d1meg"
echo "density_10meg_pa = $&d10meg"
echo "check: last density point at $&f10meg Hz"

* density curve for the datasheet plot
set wr_vecnames
wrdata noise.dat dens
.endc
.end
