# Oshtia design guide

The blocks of Oshtia are hand-written SPICE subcircuits in `cells/`, listed with their
ports in the [README](../README.md#blocks). The RGC core (`rgc_input` and `fb_amp`) is
also drawn, and every chain bench simulates its extracted netlist.

## Blocks

`fb_amp` has an `nbias` port beyond the plan's list. The gain stage needs bias currents
that do not move with the resistor corner: the quiescent current of M3P and the 100 uA
sink beside M3 are mirrored from it. A first cut with M3's current set by a resistor
spread the loop bandwidth by 2.4 times over the corners.

Operating points from the `headroom` bench (schematic, volts), dark and at 500 uA of DC
photocurrent:

| Node | tt, dark | tt, 500 uA | ss_cold, dark | ss_cold, 500 uA | ff_hot, dark | ff_hot, 500 uA |
|---|---|---|---|---|---|---|
| input (VGS of MB) | 0.655 | 0.665 | 0.703 | 0.715 | 0.583 | 0.595 |
| gate of M1 | 1.401 | 1.334 | 1.498 | 1.438 | 1.273 | 1.194 |
| X | 1.358 | 1.372 | 1.473 | 1.488 | 1.219 | 1.234 |
| TIA output | 1.321 | 1.034 | 1.460 | 1.144 | 1.163 | 0.907 |
| converter output | 1.408 | 1.417 | 1.300 | 1.311 | 1.519 | 1.527 |

X is highest at ss_cold, where it leaves MP 0.24 V of the 1.71 V supply. The least
VDS - VDSAT there is MP's, 69 mV. The TIA output falls by 0.3 V from dark to 500 uA,
because RF is 600 Ohm, and it is lowest at ff_hot, where the converter tail and, through
M4, the gain stage's drain n3 need it.

### Supply rejection

The chip's supply moves against the board's on its bond wires, and three things used to
turn that into input current. The pull-up M3P of the class-AB gain stage has its gate
tied to n2 through CAC, so its VSG follows the supply and it injects gm3p times the
supply into n3. The TIA loop answers by moving X, and the TIA output follows the supply
at 0.53 to 0.59 V/V from about 1 to 100 MHz, with two poles near 650 MHz above that.
The compensation capacitor used to sit between n3 and `vdd`, and the photodiode's
capacitance returned to the board's ground while the chip's `vss` moved.

The compensation capacitor is now a MIM to `vss`, and the photodiode's cathode is on a
pin of its own, `pdbias`, fed from `vdd` through 500 Ohm and held to `vss` by 100 pF
(`pd_filter`), so that above 3.2 MHz it follows the chip's `vss`. M3P's term is kept,
because the class-AB pull-up is what makes the light-off edge, and the converter cancels
it instead: its reference capacitor is split, 3/7 to `vss` and 4/7 to a node that
follows `vdd` through a ladder of 100 Ohm, 5 pF to `vss` and 50 Ohm. Above the reference's
0.5 MHz corner the reference then follows the supply at 4/7, as the TIA output does, and
the ladder gives that coupling the TIA output's two poles. The supply reaches the
converter as common mode, and the limiting stages and the offset loop see it as common
mode too.

The cancellation holds where M3P's term is flat. Its gate sits behind RB (110 kOhm) and
CAC, a high-pass whose residual is about 0.1 uA/mV at 1 MHz and more below; a larger RB
would lower it but leaves g3p so far behind after a supply ramp that the start-up row
fails (`doc/design_notes.md`, Supply rejection).

### Devices of the RGC core

The sizes of `rgc_input` and `fb_amp` below are the ones that the layout draws. Every
nfet not named otherwise sits in the p-well at `vss` and every pfet in an n-well at `vdd`.
Three devices have wells of their own: M1's p-well is at `in`, M2's p-well at `n2`, and
M4's n-well at `out`. The body of a res_high_po is the well under it, at `vss`. W is the
total width of all fingers.

`rgc_input`:

| Device | Role | Type | W / L (um), fingers | Drain, gate, source | Body |
|---|---|---|---|---|---|
| xm1 | M1, common gate | nfet | 130 / 0.25, 26 | `x`, `gate`, `in` | `in` |
| xmb | MB, booster | nfet | 20 / 0.15, 4 | `boost`, `sense`, `vss` | `vss` |
| xrb | RB, booster load | res_high_po | 0.69 / 14.79 | `vdd`, `boost` | `vss` |
| xcb | booster pole, 4 pF | cap_mim_m3_1 | 3 units of 25.98 x 25.98 | `boost`, `vss` | |
| xml | local master source | pfet | 38.8 / 1, 8 | `nloc`, `pbias`, `vdd` | `vdd` |
| xmd | local master | nfet | 30 / 1, 6 | `nloc`, `nloc`, `sd` | `vss` |
| xrd | master degeneration | res_high_po | 1.41 / 9.42 | `sd`, `vss` | `vss` |
| xrn | bias filter, 80 kOhm | res_high_po | 0.35 / 79.4 | `nloc`, `nf` | `vss` |
| xcn | bias filter, 8 pF | cap_mim_m3_1 | 5 units of 28.17 x 28.17 | `nf`, `vss` | |
| xms | MS, M1 bias sink | nfet | 210 / 1, 42 | `in`, `nf`, `sms` | `vss` |
| xrs0 to xrs6 | MS degeneration, 7 units | res_high_po | 1.41 / 9.42 each | `sms`, `vss` | `vss` |
| xmpn | MP reference sink | nfet | 60 / 1, 12 | `pgate`, `nf`, `spn` | `vss` |
| xrpn0, xrpn1 | its degeneration, 2 units | res_high_po | 1.41 / 9.42 each | `spn`, `vss` | `vss` |
| xmpm | MP master | pfet | 83.2 / 0.5, 16 | `pgate`, `pgate`, `vdd` | `vdd` |
| xrpg | MP gate filter, 18 kOhm | res_high_po | 0.35 / 17.2 | `pgate`, `pg` | `vss` |
| xcp | MP gate filter, 25 pF | pfet (MOS capacitor) | 240 / 18, 12 | `vdd`, `pg`, `vdd` | `vdd` |
| xmp | MP, X load | pfet | 340 / 0.5, 68 | `x`, `pg`, `vdd` | `vdd` |

`fb_amp`:

| Device | Role | Type | W / L (um), fingers | Drain, gate, source | Body |
|---|---|---|---|---|---|
| xm2 | M2, input follower | nfet | 450 / 0.35, 90 | `vdd`, `x`, `n2` | `n2` |
| xr2 | R2, follower load | res_high_po | 1.41 / 3.13 | `n2`, `vss` | `vss` |
| xm3 | M3, gain stage | nfet | 80 / 0.5, 16 | `n3`, `n2`, `vss` | `vss` |
| xm3p | M3P, class-AB pull-up | pfet | 300 / 0.35, 60 | `n3`, `g3p`, `vdd` | `vdd` |
| xcac | M3P gate coupling, 5 pF | cap_mim_m3_1 | 3 units of 28.87 x 28.87 | `n2` (top), `g3p` | |
| xm3k | M3K, sink beside M3 | nfet | 120 / 1, 24 | `n3`, `gk`, `vss` | `vss` |
| xm3q | M3K master source | pfet | 105 / 0.35, 21 | `gk`, `g3`, `vdd` | `vdd` |
| xm3kd | M3K master | nfet | 120 / 1, 24 | `gk`, `gk`, `vss` | `vss` |
| xm3n | M3P bias sink | nfet | 7 / 1, 1 | `g3`, `nbias`, `vss` | `vss` |
| xm3m | M3P master | pfet | 75 / 0.35, 15 | `g3`, `g3`, `vdd` | `vdd` |
| xrb | M3P bias feed, 110 kOhm | res_high_po | 0.35 / 108.6, drawn as 4 rows in series | `g3`, `g3p` | `vss` |
| xrz | compensation zero, 200 Ohm | res_high_po | 5.73 / 1.8 | `n3`, `nc` | `vss` |
| xcc | compensation, 1.68 pF | cap_mim_m3_1 | 1 unit of 29 x 29 | `nc` (top), `vss` | |
| xm4 | M4, output follower | pfet | 1120 / 0.15, 224 | `vss`, `n3`, `out` | `out` |
| xr4 | R4, follower pull-up | res_high_po | 2.85 / 6.63 | `vdd`, `out` | `vss` |
| xrf | RF, feedback, 600 Ohm | res_high_po | 1.41 / 1.41 | `out`, `fb` | `vss` |

## Loss-of-signal detector

`los_detector` sits on the outputs of the first limiting stage, c1p and c1n, where
3 to 10 uApp at the input is still linear (about 14 mVppd per uApp at tt, 8 at ff_hot and
26 at ss_cold). A small nfet preamp (gain about 4.4, 18 fF a side on c1 at tt) drives two
nfet followers in weak inversion whose sources are tied at `filt`, with 2 pF and 450 kOhm
to `vss`. The followers make a full-wave max-detector: the higher side sets `filt`, and
because their current is exponential in the signal above `filt`, they charge it in tens of
nanoseconds as soon as data arrives, while it decays through the RC of about 1 us once
the data stops. In weak inversion they average exponentially, so random noise of a few
mV rms at the preamp lifts `filt` far less than a data signal of the same power.

The reference `fref` comes from a replica of the preamp and the detector, whose inputs
sit on a resistor string fed by 20 uA from `nbias`, a fortieth of the stage's tail. The
string's top resistor puts the replica at the stage's own output level, and its taps give
a DC difference that is a fixed fraction of the stage's full swing (tail current times
load resistor), so the threshold follows the stage's resistor corner. `los` chooses the
tap: the larger one (about 31.7 mV at tt) while the signal is lost, which must be passed
to deassert, and the smaller one (24 mV) while data is seen. The hysteresis is therefore
the ratio of two resistors, 2.4 to 2.6 dB at every corner. The comparator is an nfet pair
in weak inversion with diode loads and cross-coupled loads at 0.9 of their width, which
add gain but no hysteresis of their own, and two inverters give `los` as 1.8 V CMOS,
high while the signal is lost. The detector draws 124 to 141 uA over the corners.

The replica does not follow the chain's gain, which spreads by 10.6 dB over the corners, so
the thresholds move from 3.6 / 2.7 uApp (deassert / assert) at ss_cold to 7.9 / 5.9 uApp
at ff_hot. The string is sized to split the margin to the 10 and 2 uApp rows about evenly.

### Why the eye benches need no preset

The operating point of a transient carries no AC, so every chain bench starts with `filt`
at its no-signal level and `los` asserted. A plain 1 us RC would cross the deassert level
long after the measured period of an eye (bits 127 to 253, 258 to 512 ns) at the slow-gain
corners. With the fast attack, `los` falls after 39 ns at tt and 90 ns at ff_hot for
10 uApp, counted from the first bit, so the eye benches run from the plain operating
point and need no `.ic` on `filt`, which would tie each bench to a level found by another.
The eye bench saves `los`, and `tools/eye.tcl` fails the run if `los` is above half the
supply at any point of the measured bits.

### Finding the thresholds

A transistor run long enough for the 1 us filter would take hours a corner, so the `los`
bench (`tools/los.tcl`) finds the thresholds quasi-statically at its corner:

1. The chain at 5 uA of mean photocurrent (RGC core extracted) gives by `op` and `ac` the
   TIA output's level, its gain from the input current at 50 MHz and its output
   resistance.
2. The block deck starts at the TIA output: a PWL source at that level behind that
   resistance drives the converter, the three limiting stages with 200 fF a side and the
   offset loop, as in the chain, and two detectors sit on the first stage. Slow ramps of
   their held `filt` (5 and 20 us, extrapolated to a slow ramp by the lag law of the
   design notes) with no signal give the comparator's trip levels, up and down.
3. A PRBS7 whose amplitude steps every pattern period (1.5, 2.5, 3.5, 5, 7, 10 and
   14 uApp, after 16 settling bits) runs with one detector's `filt` held at the upper trip
   and the other's at the lower. The mean current of each holding source over each period
   says whether that amplitude would carry `filt` past the trip, and the zero crossing,
   interpolated in log amplitude, gives the deassert and assert levels.

In a mismatch sample the TIA's figures come from the nominal chain, because the chain
with a model card for each of its 770 devices costs about 600 MB and a minute a sample,
while the samples move its gain by about 1.5 %. The converter, the stages, the offset loop
and the detectors keep their mismatch. One run takes about 76 s of CPU at tt.

## CML driver and the channel

`oshtia_chan` is the channel that a board sees: `oshtia_rx` with `cml_driver` on `outp`
and `outn` in place of the 200 fF, and the driver's `sq` on `los`, so that the pads hold
still while the signal is lost. It instantiates `oshtia_core` with the loops closed as
`oshtia_rx` does, because the driver's sink needs `nbias`, which `oshtia_rx` keeps
inside. Both tops live in `cells/oshtia_rx.spice`.

The driver is one nfet pair (112 / 0.15 um a side, in its own p-well tied to the common
node on deep n-well) with its drains on the pads, 50 Ohm of res_high_po from each pad to
`vdd` (four 199 Ohm resistors in parallel), and a 720 / 1 um sink mirrored straight from
`nbias` at 10 uA per um, about 7 mA. The sink's gate takes `nbias` through 19 kOhm and
1.8 pF, because the common node dips at every crossing of the inputs and its gate-drain
charge would otherwise ripple the bias line that every block shares (1.6 to 2.1 mVpp on
`nbias` with the filter, 16 to 27 mVpp without). The board terminates each pad with 50
Ohm to the supply at the far end of 1 nH of bond wire, so the swing is twice the tail
current times 25 Ohm: about 358 mVppd at tt and 326 at ff_cold, where the
back-terminations are 18 % low.

The squelch has nothing in series with the pair or the sink. While `sq` is high a 200 um
pfet from padn to the common node lifts that node to within 0.25 V of padn, so both pair
devices are cut off whatever the last stage drives, and the whole tail flows into padn.
The pads then hold padp - padn at about +180 mV, a steady one. An
always-off twin loads padp the same way. `sq` drives only a small inverter, so the
detector's output stays lightly loaded.

The driver's input is the 200 fF load that the locked rows of `oshtia_rx` assume: 174 to
190 fF a side at 250 MHz with its 20 fF of input wiring. It holds its own estimated wire
loads (20 fF on each input, 50 fF on each pad line), because it is not drawn.

### The driver bench

`tools/driver.tcl` (bench `driver`) runs four decks at each corner. A closed chain at
each amplitude's mean photocurrent (5 and 250 uA) gives the offset loop's correction
currents and levels, the converter's reference and the converter's output resistance at
50 MHz. The same chain with those held (the offset loop's outputs on sources at their
levels, its current drawn from the converter's taps, the reference low-pass on a source)
gives the converter's outputs for a dark and a lit bit, by a DC sweep of the
photocurrent from 0 to the peak. This is where the converter's compression at 500 uApp
comes in (1.17 Vppd at tt against 1.39 from the small-signal gain).

The block deck drives each side of the first limiting stage with its dark level plus the
step to its lit level times a 0-to-1 PRBS7, behind the converter's output resistance,
through the three stages with their wire loads, the offset loop as a load and the LOS
detector on the first stage, into the driver and the board's pads (`benches/pads.inc`).
It runs 143 bits at each amplitude and measures the last PRBS7 period, then runs the
500 uApp pattern again with `sq` at the supply. `tools/eye.tcl` gives the wrong bits,
jitter and the mean one and zero levels of padp - padn at the eye centre, whose
difference is the swing. The 20 to 80 % edges are taken between those levels, at every
crossing of their middle in the measured bits, and the slowest rise and fall are kept.
The port deck puts the driver alone on sources at the last stage's levels from the block
deck (balanced at the middle, and switched to the highest and lowest level that the stage
reached at 500 uApp) for the input capacitance at 250 MHz (differential drive, pads on the
board), the output resistance of a copy with open pads (balanced and switched), and the
least VDS - VDSAT of the sink and the pair. The block deck prints the same margin at its
least over the measured bits.

| Figure | What it is |
|---|---|
| `swing_mvppd`, `height_mvppd`, `jitter_ui`, `errors`, `rise_ps`, `fall_ps` | eye at the pads, one line for each amplitude |
| `squelch_mvppd` | peak-to-peak of padp - padn over the measured bits at 500 uApp with `sq` high |
| `cin_ff` | input capacitance of inp and of inn |
| `rout_ohm` | real part of each pad's impedance, balanced and switched |
| `headroom_mv`, `headroom_transient_mv` | least VDS - VDSAT of the sink and the pair, at the operating points and over the measured bits |
| `tail_ma` | the sink's current, balanced |

The `chan` bench is the eye bench of `oshtia_chan` at tt: the same PRBS7 and light, the
pads on the board's load, the far-end terminations on the supply's source so that the
supply current holds the driver's whole tail, and `tools/eye.tcl -pads`. Its power is
the channel's power row. `make chan-eye` runs it at tt and ff_hot and writes
`doc/chan_eye.md`.

## Layout

`rgc_input` and `fb_amp` are drawn in Magic from the kit's device generators by the
procedures in `layout/rgc_cells.tcl`. `layout/rgc_core.tcl` runs them for the single core
and `layout/rgc_pair.tcl` for the pair of cores below, both in batch (`make layout`), into
`build/layout/CELL.gds`; nothing drawn or extracted is committed. Each block is one
column of device rows with a channel of metal3 tracks on its left, one track a net, and
every terminal reaches its track through a metal2 stub in its own row. Large devices are
split into rows, and each mirror master sits between the halves of its copies (MD between
the halves of MS and MPN, MPM between those of MP, M3M between those of M3P and M3Q, M3KD
between those of M3K).

Both blocks sit in deep n-well with an n-well ring and n+ ring to `vdd`, inside a p+ ring
to `vss`. The pfets share an n-well at `vdd`. The other nfets, the resistors and the MIMs
stand on a p-well at `vss`. M1's p-well (at `in`) and M2's (at `n2`) are kept to the
device and its tap, because their junctions to the deep n-well load the input and the
follower output. M4's n-well (at `out`) stands above the deep n-well, 4.6 um from it and
inside both rings, because an n-well that touches the deep n-well is tied to `vdd`.

![RGC core layout](rgc_core_layout.png)

The picture (`make layout-png`, `tools/layout_png.py` through KLayout) shows metal, poly,
diffusion, the wells and the MIM layer; `rgc_input` is on the left.

| Cell | Size (um) | Area (um2) | Wiring capacitance of its main nets, extracted at tt (fF) |
|---|---|---|---|
| `rgc_input` | 119.8 x 269.7 | 32,298 | `in` 91, `x` 94, `boost` 208, `gate` 15 |
| `fb_amp` | 55.4 x 269.9 | 14,936 | `x` 58, `n2` 408, `n3` 202, `out` 330, `g3p` 358 |

The wiring figures are the sums of the coupling capacitors on each net in the extracted
netlist. They include the well junctions (M2's p-well against the deep n-well on `n2`,
M4's n-well against the substrate on `out`) and the metal4 over metal3 inside each MIM,
which Magic adds on top of the device (most of `boost` and `g3p`).

`signoff/rgc_core.toml` (kind `analog`, corners tt, ss_hot and ff_cold) runs DRC in KLayout
and Magic, LVS with netgen and the extraction, and holds one row on each block alone:
`rgc_rin_lf`, the RGC stage's input resistance at 1 MHz with X held through 600 Ohm
(`benches/rgc_rin.sp`, at most 30 Ohm, where the booster divides 1/gm1 of about 100 Ohm),
and `fb_gain_lf`, the open-loop gain of the feedback amplifier at 1 MHz with RF as its
load and the loop broken for AC by 1 GH and 1 F (`benches/fb_gain.sp`, at least 26 dB).
The bias block that feeds both benches stays schematic. `signoff/oshtia.toml` gives both
blocks their `layout` and `parasitics = "c"` keys, so every chain bench simulates their
extracted netlists, and a missing layout fails the run.

### Pair of cores

`rgc_pair` (`cells/rgc_pair.spice`) holds the RGC cores of both channels for the second
channel's crosstalk. Its ports are those of the two cores with the channel's number
(`in1` to `pbias1` and `in2` to `pbias2`, the TIA outputs being `out1` and `out2`) and a
shared `vdd` and `vss`. As in the single core, `sense`, `boost` and `fb` stay ports and
the bench closes the loops. `layout/rgc_pair.tcl` places each channel as `fb_amp`,
mirrored so that its track channel faces that of `rgc_input`, and then `rgc_input`, and
channel 2 repeats channel 1 to its right. Every two neighbouring deep n-wells are 6.3 um
apart, the least deep n-well spacing of the kit, and the 2.3 um between their p+ rings
is filled with tap, which makes one 3.5 um ring to `vss` in each gap. In a channel, `x`
and `nbias` cross the two facing track channels on metal4, and `vdd` and `vss` reach two
metal2 buses below the rings. The cell is 356.4 x 276.0 um (98,344 um2).

Each core in the extracted netlist has the wiring capacitance of the single core, with
8 fF more on `x` and 5 fF more on `nbias` for the metal4 crossings. It holds no
capacitance between the channels, because their nearest signal metals (`rgc_input` of
channel 1 and `fb_amp` of channel 2) are more than 10 um apart with the `vss` ring
between them, and Magic couples wires only within its 8 um side halo. Magic extracts no
substrate network either. The paths between the channels in the simulation are
therefore the shared supply and ground pins (0.2 Ohm and 1 nH each in
`benches/supply.inc`) and each channel's decoupling.

`signoff/rgc_pair.toml` (kind `analog`, the five corners of the chain) runs DRC, LVS and
the extraction of the pair and holds one row, `pair_coupling` (`benches/pair_coupling.sp`).
Both TIAs are closed, each with its own `bias` cell and 50 uA, its photodiode (1 pF and
100 MOhm) at 5 uA of light, its converter as the load, and its own `decap` on the shared
pins. One channel is driven at a time, and the other channel's converter output
(differential, as the limiting stages see it) over the driven one's, at its worst from 1
to 500 MHz, must be at most -40 dB in both directions. The first run of
`signoff run signoff/rgc_pair.toml` at ffb5bd2, from a fresh clone after `make layout` on
two cores, passed in 1 min 13 s with zero DRC errors in KLayout and Magic and an LVS
match. It had the shared 0.2 Ohm alone and took the TIA outputs at 350 MHz; with the
bond wires that figure fell to -36.6 dB at ff_cold, which the decoupling mended
(`doc/design_notes.md`, Supply and ground pins). Its figures, which the row no longer
measures:

| Coupling at 350 MHz, before the bond wires (dB, extracted) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| channel 1 driven, output of channel 2 | -69.1 | -69.5 | -68.5 | -69.6 | -67.7 |
| channel 2 driven, output of channel 1 | -69.1 | -69.5 | -68.5 | -69.6 | -67.7 |

For scale, we tried a copy of the deck with 1 fF between `x1` and `x2` on the schematic at
tt, and it read -56.5 dB, so about 7 fF between the two X nodes would use up the margin.

### Two channels

`oshtia_dual` places `rgc_pair` and, for each channel, `oshtia_rest` (the bias,
converter, limiting stages, offset loop and LOS detector that `oshtia_core` puts around
its RGC core) and a `cml_driver`, with the wire loads that `oshtia_core` gives the input
and X. The two channels share `vdd` and `vss` through their bond wires, and each takes its
own reference current. Its benches live in `signoff/rgc_pair.toml`, because only there is
the pair a drawn cell whose extraction the benches simulate; the other blocks come from
their schematics through `cells/oshtia_rx.spice`. `benches/dual.inc` is the board of two
channels and holds the second channel's `decap`.

`dual_ac` (CI, the five corners) drives one channel's photocurrent at the mean of
500 uApp while the other sits at the mean of 10 uApp, and prints the victim's converter
output from the aggressor's light over its output from its own light, at its worst from
1 to 350 MHz, both ways, as `xtalk_db`. Its row is a goal (at most -30 dB) and gates
nothing. `dual_eye` has no row, so CI does not run it: `make dual-eye` runs it at tt and
ff_cold, the worst corner of `dual_ac`, with channel 1 at 500 uApp on a PRBS7 that runs
64 bits behind channel 2's (`prbs7_pattern` with `delay=128n`), and channel 2 at 10 uApp
and dark. `tools/dual_eye.tcl` measures the lit victim's eye at its pads and at its
receiver outputs (failing the run if its `los` is asserted in the measured bits), and
checks that the dark victim's `los` stays above half the supply over the same bits.

## Benches

The benches are plain ngspice decks in `benches/`. Each includes `cells/oshtia_rx.spice`,
the board (`board.inc`: the pins of `pins.inc`, which are the 1 pF photodiode with its
shunt resistance between `in` and the chip's `pdbias` pin, the reference pad and 100 fF
on `los`, and the 200 fF loads) and `supply.inc`: the board's supply and, in
`pins_supply.inc`, the supply and ground pins, each behind a bond wire of 0.2 Ohm and
1 nH, the bench's 50 uA reference and one channel's `decap`. Every block sits on the
chip's `vss` node behind its wire, and a level that one deck measures and another
applies is taken against that node. The channel's benches put `pads.inc`, the
board's load of each pad, in place of the 200 fF.
The photocurrent flows from `pdbias` into the input, so the supply power holds it, and
every bench starts from the operating point at the mean photocurrent.

| Bench | Analysis | Figures |
|---|---|---|
| `ac` | AC of the whole chain at 5 uA, then from the board's supply | `z50_dbohm`, `bw_mhz` (TIA and converter), `lf_khz` (whole chain), `tia_dbohm`, `conv_gain`, `la_gain`, `rin_1m_ohm`, `rin_50m_ohm`, `rin_350m_ohm`, the input-referred supply sensitivity `supply_100k_ua_per_mv`, `_1m_`, `_10m_`, `_100m_`, `_350m_` and `supply_max_ua_per_mv` (1 to 350 MHz): the converter output per volt between the chip's `vdd` and `vss`, over the transimpedance at 50 MHz, and the supply's gain to X, the TIA output, the input and the converter's output (`supply_x_1m` and so on, at 1, 10, 100 and 250 MHz) |
| `noise` | .noise at the converter output, then `tools/noise.tcl` | `in_rms_na`, the shares of MS, MP, RF and MB, the referred density at 1 kHz to 10 MHz, and the ten largest devices |
| `eye` | PRBS7 at 500 Mb/s, 100 ps edges, two pattern periods, `ipp` of 10 and 500 uA, 50 ps step ceiling, KLU | `errors`, `height_mv`, `one_mv` and `zero_mv` (mean differential levels at the eye centre), `swing_mvpp`, `ddj_ui`, `power_mw` from `tools/eye.tcl`, which fails the run if `los` is asserted in the measured bits |
| `offset` | operating point, dark, 30 mismatch samples | `vos_mv`, `conv_offset_mv`, `loop_gain` |
| `loops` | Tian probes at the three loop breaks, at 5 and 250 uA, each margin the least over the falling 0 dB crossings (`benches/margin.ctl`) | `rgc_pm_deg`, `tia_pm_deg`, `offset_pm_deg` |
| `startup` | 10 us supply ramp from zero, dark, 300 us | `settle_us` |
| `headroom` | command bench `tools/headroom.tcl`, DC sweep of the photocurrent from 0 to 500 uA | `margin_mv`, least VDS - VDSAT of the signal path, and `pd_bias_mv`, the photodiode's least reverse bias |
| `mb_sweep` | command bench `tools/mb_sweep.tcl`, operating point and .noise at 6 MB widths from 1.8 to 1280 um, a factor of about 4 apart, then at every point of the 17-point grid between the neighbours of the least | `noise_ratio`, `optimum_as_built_um`, `optimum_full_bandwidth_um` |
| `res_noise` | a lone res_high_po against a plain resistor in .noise | `noise_ratio` |
| `los` | command bench `tools/los.tcl`, chain `op` and `ac`, comparator ramps and a stepped PRBS7 on the block after the TIA | `deassert_uapp`, `assert_uapp`, `hyst_db`, `trip_up_mv`, `trip_down_mv`, `c1_mvppd_per_uapp`, `los_ua`, the TIA's and the converter's level, gain and output resistance |
| `model` | command bench `model/fit.tcl`, block benches, the model's fit and its AC against the chain's | `bw_error_pct`, `model_bw_mhz`, `chain_bw_mhz`, the fitted parameters |
| `driver` | command bench `tools/driver.tcl`, the chain held at each mean, three stages and the driver into the pads at 10 and 500 uApp and with `sq` high, the driver's ports | see [The driver bench](#the-driver-bench) |
| `pair_coupling` | (`signoff/rgc_pair.toml`) AC of the pair's two TIAs and converters, one lit at a time | `coupling_db`, both ways, `tia_dbohm` |
| `dual_ac` | (`signoff/rgc_pair.toml`) AC of `oshtia_dual`, aggressor at 250 uA and victim at 5 uA, both ways | `xtalk_db`, worst from 1 to 350 MHz |
| `dual_eye` | (`signoff/rgc_pair.toml`, no row) PRBS7 of `oshtia_dual`, victim at 10 uApp or dark, aggressor at 500 uApp 64 bits behind | `pads_` and `outputs_` eye figures lit, `los_least_share` and `los_asserted` dark, from `tools/dual_eye.tcl` |
| `chan` | PRBS7 eye of `oshtia_chan` at its pads, as `eye`, at tt | `errors`, `height_mv`, `one_mv`, `zero_mv`, `swing_mvpp`, `ddj_ui`, `power_mw` from `tools/eye.tcl -pads` |
| `ripple` | the deck of `chan` at 10 uApp with 10 mVpp of sine on the board's supply at 1, 10 and 100 MHz (`ripple_mhz`, `ripple_vpp`), rising through its mean at 385 ns; `make ripple` adds 250 MHz and steps of 10 and 50 mV (`step_mv`) at 300 ns | as `chan` |

`in_rms_na` is the converter output noise integrated from 1 kHz to 350 MHz, divided by
the transimpedance at 50 MHz. The eye measurement decides each bit of the second pattern
period at the eye centre, which lies half a UI after the mean zero crossing, and gives the
peak-to-peak spread of the zero crossings against the bit grid. The `rin` figures are the
impedance looking into the receiver's input, without the photodiode, taken through a 0 V
source between the board and the input pin.

For the plots, `ac` also writes `ac.dat` into its run folder (`zdb`, the transimpedance
of TIA and converter in dBOhm, and `rin` against frequency) and `noise` writes `noise.dat`
(`dens`, the referred density in pA per root Hz). The eye plot folds `eye.dat` of the
second pattern period over 2 UI.

`mb_sweep` finds MB, M1, MS and the booster MIM by their terminals, like the other
benches below, and scales every finger of MB by its instance name. Each width
prints its input noise, MB's share of it, the booster term of the RGC noise equation for
the booster as built and at full bandwidth, and the VDS - VDSAT of MS, M1 and MB. The two
optima are the widths where that equation is least. `doc/design_notes.md` gives the
equation and the sweep at tt and ff_hot.

The noise ranking is printed beside the figures and is not judged. Each line gives one
device with all its noise sources summed in power (both halves of a poly resistor, every
source of a MOS, every finger of an extracted device), referred like `in_rms_na`, and its
share of the total power, for example `rank 1: xrgc MP 208.6 nA (34.0 %)` at ff_hot. A
device with a signature (below) is named by the instance path of its cell below the core
and its label, with one line for each instance of the cell (`xla1 M1`, `xla2 M1`,
`xla3 M1`). Any other device is named by its own instance path, as the netlist calls it,
so an extracted device without a signature shows up as `xrgc.x57`, one line for each
finger. The run folder keeps a ranking of every instance alone in `noise_instances.txt`.
The script stops when the devices do not add up to the total noise within 1 %.

### Devices by their terminals

An extracted netlist keeps the cell's name and ports but is flat, numbers its devices
afresh (X0, X1, ...), can split a device into several finger instances and can swap the
drain and source of a MOS. The benches that need single devices, `noise` for its shares,
`headroom` for the signal path, `mb_sweep` for the booster and `driver` for the driver's
margins, therefore find them by the
nets on their terminals with `tools/terminals.tcl` and take every instance that matches.
`noise` reads the cells that signoff writes beside its deck (`cells.spice`) in its post
script. `headroom` is a command bench, because its deck has to name the devices before it
runs. `tools/headroom.tcl` writes the finger list into the run folder as
`headroom_devices.inc` and runs `benches/headroom.sp` on the sign-off cells in place of
the schematic ones. A device that is not found stops the run with its signature, for
example `noise: MS (nfet, drain in, gate nf, source sms) not found in rgc_input`.

| Cell | Device | Type | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|
| `rgc_input` | M1 | nfet | `x` | `gate` | `in` | `in` |
| `rgc_input` | MB | nfet | `boost` | `sense` | `vss` | any |
| `rgc_input` | MS | nfet | `in` | `nf` | `sms` | any |
| `rgc_input` | MP | pfet | `x` | `pg` | `vdd` | any |
| `rgc_input` | CB | cap_mim_m3_1 | ends `boost` and `vss` | | | |
| `fb_amp` | M2 | nfet | `vdd` | `x` | `n2` | `n2` |
| `fb_amp` | M3 | nfet | `n3` | `n2` | `vss` | any |
| `fb_amp` | M3P | pfet | `n3` | `g3p` | `vdd` | any |
| `fb_amp` | M4 | pfet | `vss` | `n3` | `out` | `out` |
| `fb_amp` | M3K | nfet | `n3` | `gk` | `vss` | any |
| `fb_amp` | RF | res_high_po | ends `out` and `fb` | | | |
| `s2d` | M1 | nfet | `outp` | `in` | `tail` | any |
| `s2d` | M2 | nfet | `outn` | `ref` | `tail` | any |
| `s2d` | M3 | nfet | `tail` | `nlow` | `vss` | any |
| `la_stage` | M1 | nfet | `outn` | `inp` | `tail` | any |
| `la_stage` | M2 | nfet | `outp` | `inn` | `tail` | any |
| `la_stage` | M3 | nfet | `tail` | `nbias` | `vss` | any |
| `cml_driver` | TAIL | nfet | `common` | `gate` | `vss` | any |
| `cml_driver` | PAIRP | nfet | `padn` | `inp` | `common` | any |
| `cml_driver` | PAIRN | nfet | `padp` | `inn` | `common` | any |

Drain and source may come either way round, and so may the ends of RF and CB. The body
is checked only where the device sits in a well of its own, because an extraction can
name the substrate otherwise (`VSUBS`). The signatures need these internal nets beside
the ports. The extraction takes their names from the schematic through the LVS match, and
the layout labels them on their tracks as well, so that a run on a changed layout still
finds them:

| Cell | Internal nets |
|---|---|
| `rgc_input` | `nf`, `sms`, `pg` |
| `fb_amp` | `n2`, `n3`, `g3p`, `gk` |
| `s2d` | `tail`, `ref`, `nlow` |
| `la_stage` | `tail` |
| `cml_driver` | `common`, `gate` (schematic only, not drawn) |

Both command benches build their decks with `tools/deck.tcl`, which puts the sign-off
cells and the parent's own wiring where a bench deck includes `cells/oshtia_rx.spice`.
`mb_sweep` reads the cells as text, because it rewrites MB's width in them. Signoff writes
the extracted netlists into that text, so no include has to be followed.

## Model

`model/oshtia_rx.va` is a Verilog-A model of one channel with the ports of `oshtia_rx`
(`in outp outn los iref vdd vss`), so that a netlist can hold either. It is compiled by OpenVAF
(`make model`) and loaded through `[spice] osdi` in `signoff/oshtia.toml`. An instance is
`ndut in outp outn los iref vdd 0 NAME` with a card `.model NAME oshtia_rx ...`, and every
parameter left out takes its value from the tt fit. Only continuous-time terms are used,
because OpenVAF compiles `cross`, `timer`, `transition`, `idtmod` and `absdelay` but gives
wrong results with them. The model is noiseless, and the only supply current it draws is
what `los` drives into its load.

| Part | Model | Parameters | Fitted from |
|---|---|---|---|
| Input | a resistance to the input bias level, and the reference pin a resistance to `vss` | `rin`, `vin`, `riref` | input impedance at 1 MHz, operating point |
| TIA | transimpedance, a real pole and a series RLC into 1 pF for the peaking pair | `ztia`, `ftia_real`, `ftia`, `qtia` | `tia_out` per ampere at 1 MHz; least squares in dB from f3/20 to 1.5 f3 |
| Converter | gain on the TIA output less its RC low-pass, then one pole | `gconv`, `fref`, `fconv` | converter output over `tia_out`: 20 MHz, lower -3 dB frequency, 400 MHz |
| Stages 1 and 2 | `swing * tanh(gla * x / swing)`, then one pole | `gla`, `swing`, `fla` | middle stage at 1 MHz and 400 MHz, DC sweep of the output stage |
| Stage 3 | the same limiter, each pin driven through `rout` around `vocm`, with `cout` on the pin | `rout`, `cout`, `vocm` | test current into the output stage, its pole at 400 MHz less the 200 fF board load |
| Offset loop | a lossy RC integrator of `outp - outn`, subtracted at the converter | `aos`, `fos` | converter output over the loop input, at 1 mHz and its -3 dB frequency |
| Loss of signal | a rounded full-wave rectifier of stage 1 into an envelope with an exponential attack and an RC decay, a tanh comparator with hysteresis, and `los` pulled to `vdd` or `vss` through `los_rout` | `los_deassert`, `los_assert`, `los_attack`, `los_decay`, `los_floor` | the `los` bench's levels, mapped onto the model's own envelope; `filt` of `los_detector` alone |

The `model` bench (`model/fit.tcl`) fits the model at the corner it runs at. It builds three
block benches on the sign-off cells, so the RGC core is extracted there as in the chain:

- `front`: bias, `rgc_input` and `fb_amp` with the board's 1 pF photodiode at 5 uA, the
  converter loaded by two limiting stages.
- `stage`: a driver stage feeds a middle stage loaded by another stage, and an output stage
  with 200 fF and its 25 fF wire. A copy with quiet inputs takes a test current for
  `rout`, and a DC sweep of +-0.4 V at the driver gives the swing.
- `offset`: the offset loop driving the converter's load taps, with the converter input at
  the TIA output level and the loop inputs at the output common mode.

Each gain is taken between the block's own pins, so that its source does not enter. The
single poles are placed to give the measured magnitude at 400 MHz, where the chain's band
edge lies, and the swing is the smaller of the two saturated output levels. The card goes
into the run folder as `oshtia_fit.inc`. The fitted model and the transistor chain then run
the AC of `benches/ac.sp` (5 uA, 10 kHz to 5 GHz at 40 points a decade), and the bandwidth
of each is the last fall of `outp - outn` through 3 dB below its value at 50 MHz.
`bw_error_pct` is the difference of the two in percent of the chain's. The low-frequency
corners of both are printed beside it and not judged.

Results of the `model` bench in the run named under Results in the
[README](../README.md#results), model against the chain
with the RGC core extracted:

| Corner | `model_bw_mhz` | `chain_bw_mhz` | `bw_error_pct` | `model_lf_khz` | `chain_lf_khz` |
|---|---|---|---|---|---|
| tt | 419.7 | 418.3 | 0.31 | 474.4 | 476.9 |
| ss_cold | 360.1 | 373.4 | 3.56 | 409.8 | 426.6 |
| ss_hot | 311.9 | 319.9 | 2.49 | 362.8 | 352.0 |
| ff_cold | 541.6 | 534.6 | 1.32 | 637.8 | 640.3 |
| ff_hot | 388.4 | 380.8 | 1.99 | 575.9 | 577.1 |

The LOS part is fitted last, because it leaves the figures above as they are. Its
envelope stands for the detector's `filt` node, in volts of stage 1's differential output.
A follower charges it with a current exponential in the rectified level less the envelope,
and R discharges it towards `-los_floor`, so it rests at zero with no signal. `filt` decays
to `vss` from an idle level far above its signal swing, so an envelope that decayed to zero
would make the assert times several times too long. The comparator is a state y with
ddt(tau y) + y = tanh(k (centre - envelope + h y)), whose two folds are placed at
`los_deassert` and `los_assert` (k h = 50). Its time constant tau (`los_comparator`, 10 ns)
and the pin's resistance (`los_rout`, 1 kOhm) are not fitted. At each corner:

- `tools/los.tcl` (`los::measure`) gives the amplitudes at which the transistor detector
  deasserts and asserts.
- `los_detector` alone, its inputs quiet at the stage output level `vocm`, gives the
  idle level of `filt` and its admittance at 1 MHz. A steady difference of 20 and 60 mV at
  its inputs gives the slope of `filt`, and `los_floor` is the idle level over that slope. A
  second run lets `filt` fall freely from 0.25 V above idle, where both followers are off,
  and R C (`los_decay`) comes from the fall between 20 and 120 ns. `los_attack` is the
  node's capacitance over the followers' conductance at idle (the node's conductance less
  1/R).
- The model itself then runs three PRBS7 periods through the photodiode at each of the two
  amplitudes, and the mean envelope over the last period gives `los_deassert` and
  `los_assert`.

The bench prints the fitted parameters and the amplitudes (`los_deassert_uapp`,
`los_assert_uapp`). `make los-times` records the LOS times that the fitted model gives
under "LOS times of the model", `make los-step` one light step of the transistor detector
under "LOS step of the transistor detector", and `make los-noise` the seeded-noise run
under "LOS with noise alone".

The last records of all three were made at commit 8fe65ef, with the supply pins and the
decoupling but before the supply-rejection change. The fitted model met the goal of 10 us at every corner
(model): at most 0.027 us to deassert and 0.60 us (ss_hot) to assert after 10 uApp, and
2.09 us (ss_hot) to assert after 500 uApp. The transistor step at tt (schematic) took
0.039 us to deassert and 0.138 us to assert, against 0.009 and 0.349 us for the model at
tt. The model's light steps its mean photocurrent, which the converter's reference
low-pass carries into stage 1 for a few hundred nanoseconds after the light goes, while
the block bench's drive has no mean, so the two assert times are not the same case. With
seeded noise alone `los` stayed asserted at tt and ff_hot (schematic, noise sized from the
`.noise` of the RGC core extracted), with `filt` at least 35 mV (tt) and 14 mV (ff_hot)
below `fref`.

The locked row `model_bandwidth` holds `bw_error_pct` to 10 %. The project row `model_bw`
holds the model's own bandwidth to at least 300 MHz, so that a circuit fault that the fit
takes into the model still shows. It is taken from `in` to the outputs, so it sits below the
specification's `bandwidth` row at the converter output: at ss_hot the transistor chain
reads 320 MHz there against 369 MHz at the converter, because the last stage's 1.05 kOhm
output resistance and the 200 fF load add a pole near 500 MHz. One `model` run takes about
65 s of CPU at tt here, 40 s of it in the LOS part, most of that in the block transient of
`tools/los.tcl`.

### Long eyes and sensitivity

`make long-eyes` (`model/long_eyes.tcl`, outside CI) runs `signoff sim` of `model` and
`noise` at each of the five corners, so the model is fitted and the input noise taken
with the RGC core extracted. The fitted model is then driven by a PWL source in the
netlist that `tools/prbs.tcl` writes (PRBS7 or PRBS15, 500 Mb/s, 100 ps edges) through
the board's photodiode, and `tools/eye.tcl` measures every bit after a lead.

The sensitivity takes the eye opening from a PRBS15 eye at 0.1 uApp, where every stage is
linear, as a fraction of the swing without ISI (input swing times the transimpedance at
50 MHz of the same run). At a bit error ratio of 1e-12 the opening must be 2 Q = 14.06
times the input noise, so the sensitivity is 2 Q `in_rms_na` over that fraction. The noise
is the `.noise` estimate of the transistors, and the model's transients are noiseless.
The long eyes (PRBS7 over 64 periods, PRBS15 over one whole period, at 10 and 500 uApp)
run at tt and at the corner of the worst sensitivity. `doc/long_eyes.md` holds the last
run with its commit, failures included.

## Faults

Four planted faults are `[[fault]]` entries. Each is a patch in `tests/faults/` whose first
lines say that it is a deliberate test bug, applied by signoff to a copy of the project.

| Fault | Slip | Configuration | Must fail | Seen in |
|---|---|---|---|---|
| `la_neutralization_same_side` | the limiting stage's neutralization capacitors go to the same-side outputs and add Miller capacitance | `signoff/oshtia.toml` | `spec:model_bw` | a separate run of `model` at ss_hot: 168.5 MHz for the model, 142.4 MHz for the chain |
| `offset_loop_inputs_swapped` | the offset loop senses `outn` and `outp` the wrong way round, so its feedback is positive | `signoff/oshtia.toml` | `spec:offset_loop_gain` | a separate run of `offset` at tt: loop gain 0.0005, output offset -977 mV |
| `los_hysteresis_step_long` | the hysteresis step of the LOS replica string is drawn 5 um long instead of 0.5 um | `signoff/oshtia.toml` | `spec:los_hysteresis` | a separate run of `los` on a patched copy at the five corners, with the block deck of that time: 6.30 to 7.10 dB against at most 6 |
| `m1_well_tap_to_vss` | the tap of M1's p-well is tied to `vss` instead of `in` in the layout script | `signoff/rgc_core.toml` | `lvs` | a separate run of `signoff run signoff/rgc_core.toml --only faults`: passed (LVS of `rgc_input` fails on M1's body) |

In the run named under Results in the [README](../README.md#results), every fault turned
its item failing (the `faults` check passed 3 of 3 in `signoff/oshtia.toml` and 1 of 1 in
`signoff/rgc_core.toml`). There the LOS fault read 6.31 to 7.27 dB of hysteresis over the
five corners.
The first fault reaches the model because the fit reads the changed stage, and the
model's own row fails with it (151.5 to 297.7 MHz over the corners). In that run the model
also missed its agreement row, by 12.8 to 17.2 % over the corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, and the parent |
| `benches/` | ngspice decks, board includes, the generated PRBS7 stimulus |
| `layout/` | the Magic scripts: `rgc_cells.tcl` with the drawing procedures, `rgc_core.tcl` for `rgc_input` and `fb_amp`, `rgc_pair.tcl` for the pair of cores |
| `model/` | the Verilog-A model, its fit and its long eyes |
| `tools/` | Tcl: the PRBS writer, the eye measurement, the MB width sweep, the device search by terminals, the deck assembly on the sign-off cells, the noise ranking, the headroom bench, the crossings run and report; Python: the layout picture and the datasheet plots |
| `tests/` | tcltest suites (`tests/all.tcl`), their inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the chain and of the drawn core, the locked limits, the pending list |
| `doc/` | datasheet, design guide, design review, design notes, the crossings report that `make crossings` writes, the long eyes that `make long-eyes` writes, the layout picture that `make layout-png` writes, the plots that `make plots` writes |
