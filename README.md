# Oshtia

Oshtia is the receiver front end of a 500 Mb/s plastic-fibre link for automotive and
industrial nodes, built in SKY130 with 1.8 V devices. A photodiode current of 10 uApp to
500 uApp enters a regulated-cascode (RGC) transimpedance amplifier, is turned into a
differential signal, and is amplified to a limited swing by three stages, while an RC loop
cancels the offset of the differential path. A loss-of-signal detector on the first
limiting stage raises `los` while the light carries no data. The channel for the board,
`oshtia_chan`, adds a 50 Ohm back-terminated CML driver on the outputs, squelched by
`los`, and `oshtia_dual` lays two channels side by side on one pair of supply pins. It
runs from 1.71 to 1.89 V and from -40 to 125 C. Every bench feeds `vdd` and `vss`
through a bond wire of 0.2 Ohm and 1 nH each, and each channel carries a damped 200 pF
of decoupling (`decap`). The photodiode's cathode goes to the chip's `pdbias` pin, which
`pd_filter` feeds from `vdd`, and must not go to a supply of its own.

```
 photodiode                                                                  200 fF each
 1 pF, into in  +-----------+  x  +--------+ tia_out +-----+ c0 +----+ c1 +----+ c2 +----+
 -------------->| rgc_input |---->| fb_amp |----+--->| s2d |===>| la |=+=>| la |===>| la |==+==> outp, outn
                +-----------+     +--------+    |    +-----+    +----+ |  +----+    +----+  |
                                                | RC ref ^ corr        |                    |
                                                |        +-------------|--- offset_loop <---+
                                                                       +==> los_detector ------> los
 iref (50 uA) ---> bias ---> nbias, pbias to every block                    (high while no signal)

 oshtia_chan: the same, with the driver in place of the 200 fF
   outp, outn ==> cml_driver ==> padp, padn   board: 0.5 pF, 1 nH, 0.5 pF, 50 Ohm to vdd a side
                    ^ sq <-- los

 oshtia_dual: two channels, their RGC cores drawn as one cell (rgc_pair), sharing
   vdd and vss through their bond wires, each with its own iref and decap
```

## Results

Figures of the full sign-off run that `make check` makes, run by `.ci/run` from a fresh
clone of commit cea1cd3 with an empty HOME on 2026-12-22. Its verdicts were SIGNOFF PASS
for `signoff/oshtia.toml`, `signoff/rgc_core.toml` and `signoff/rgc_pair.toml`, with 423
tcltest cases passed. That commit has the present circuits, benches and limits, the
supply-rejection change among them; after it only documents and `signoff/pending`
changed. Every bench feeds the supply and ground pins through their bond
wires, with one channel's decoupling on the chip. Every chain figure comes from the
transistor chain with the RGC core (`rgc_input`, `fb_amp`) extracted from its layout and
the other blocks, the LOS detector and the driver among them, as schematics with junction
areas and estimated wire loads. signoff labels such a row "met on the schematic", because
part of the chain is still a schematic. The LOS rows come from the `los` bench, whose
block deck after the TIA is schematic and whose TIA figures come from the chain with the
core extracted. The driver rows come from the `driver` bench, whose three limiting stages
and driver are schematics driven at the converter's output levels from the chain with the
core extracted, and the channel rows from `oshtia_chan` with the core extracted. The pair
rows simulate the extracted `rgc_pair` with the other blocks as schematics. The
`res_noise` row simulates a lone resistor.

| Row | Limit | tt | Worst, at | Netlist | Status |
|---|---|---|---|---|---|
| Transimpedance of TIA and converter at 50 MHz | at least 60 dBOhm | 68.8 | 66.6, ff_hot | core extracted | met |
| -3 dB bandwidth with 1 pF | at least 350 MHz (stretch 450) | 503 | 369, ss_hot | core extracted | met, stretch missed at ss_cold, ss_hot and ff_hot |
| Low-frequency corner of the chain | 300 to 1000 kHz | 478 | 353, ss_hot; 642 at most | core extracted | met |
| Input noise, 1 kHz to 350 MHz | at most 400 nA (stretch 300) | 326 | 387, ff_hot | core extracted | met, stretch missed at every corner but ss_cold |
| MB width against the sweep's minimum | at most 1.10 | 1.0000 | 1.0009, ff_cold | core extracted | met |
| Output swing at 10 uApp, single-ended | at least 250 mVpp | 960 | 555, ff_hot | core extracted | met |
| Data-dependent jitter at 10 and 500 uApp | at most 0.2 UI | 0.023, 0.072 | 0.083, ss_hot at 500 uApp | core extracted | met |
| Bits wrong at the eye centre, 10 and 500 uApp | 0 | 0 | 0, every corner | core extracted | met |
| Supply power at 1.8 V, 27 C, LOS detector included | at most 28 mW | 12.6, 13.5 | | core extracted | met |
| Residual output offset, 30 samples, 3 sigma | at most 20 mV | -8.5 to 9.1 | | core extracted | met |
| TIA loop phase margin | at least 45 deg | 55.8 | 54.5, ff_cold | core extracted | met |
| RGC loop phase margin | at least 45 deg | 97.1 | 92.6, ff_cold | core extracted | met |
| Offset loop phase margin | at least 45 deg | 89.4 | 88.2, ss_hot | core extracted | met |
| Settling after a supply ramp | at most 50 us | 30.7 | 42.1, ff_hot | core extracted | met |
| Model bandwidth against the transistors | at most 10 % | 0.31 | 3.56, ss_cold | model against core extracted | met |
| Model bandwidth, `in` to the outputs (project row) | at least 300 MHz | 420 | 312, ss_hot | model | met |
| LOS deassert level (project row) | at most 10 uApp | 5.36 | 7.97, ff_hot | schematic, TIA gain from core extracted | met |
| LOS assert level (project row) | at least 2 uApp | 4.04 | 2.75, ss_cold | schematic, TIA gain from core extracted | met |
| LOS hysteresis (project row) | 1 to 6 dB | 2.46 | 2.40, ss_cold; 2.58 at most | schematic, TIA gain from core extracted | met |
| LOS deassert level, 30 mismatch samples at tt (project row) | at most 10 uApp in each | 3.90 to 7.25 | 7.25, sample 5 | schematic, TIA gain from the nominal chain | met |
| LOS assert level, 30 mismatch samples at tt (project row) | at least 2 uApp in each | 2.95 to 5.20 | 2.95, sample 16 | schematic, TIA gain from the nominal chain | met |
| LOS assert and deassert times, 0 to 10 uApp and back and 500 uApp to dark, from `make los-times` at 8fe65ef, before the supply-rejection change (no row) | at most 100 us (goal 10) | 0.009, 0.35 | 2.09 us, ss_hot after 500 uApp | model | met |
| LOS with seeded noise alone, from `make los-noise` at 8fe65ef, before the supply-rejection change (no row) | stays asserted | no toggle | no toggle at tt and ff_hot | schematic, noise from `.noise` of core extracted | met |
| Sensitivity at a bit error ratio of 1e-12, from `make long-eyes` at 91338f1, before the supply pins (estimate, no row) | | 6.23 uApp | 7.25 uApp, ff_hot | model ISI, `.noise` of core extracted | not rerun since |
| Driver: differential swing at the pads, 10 and 500 uApp (project row) | at least 300 mVppd | 359, 357 | 326, ff_cold | schematic, converter levels from core extracted | met |
| Driver: jitter at the pads (project row) | at most 0.2 UI | 0.0006, 0.0024 | 0.0057, ss_hot | schematic, converter levels from core extracted | met |
| Driver: bits wrong at the pads (project row) | 0 | 0 | 0, every corner | schematic, converter levels from core extracted | met |
| Driver: 20 to 80 % rise and fall at the pads, first stage driven by sharp edges (project rows) | at most 250 ps | 135, 129 | 242, ff_hot at 10 uApp | schematic, converter levels from core extracted | met; the whole channel fails it at ff_hot, 10 uApp (`signoff/pending`) |
| Driver: output resistance a side at 250 MHz (project row) | 40 to 60 Ohm | 49.0 to 50.8 | 41.1, ff_cold; 59.7, ss_hot | schematic | met |
| Driver: input capacitance a side at 250 MHz (project row) | at most 200 fF | 180 | 190, ff_cold | schematic | met |
| Driver: pad swing with `sq` high at 500 uApp (project row) | at most 20 mVppd | 8.6 | 9.4, ss_hot | schematic | met |
| Power of `oshtia_chan` at 1.8 V, 27 C (project row) | at most 28 mW | 24.9, 25.9 | | core extracted | met |
| `oshtia_chan`: bits wrong and jitter at the pads, tt (project rows) | 0, at most 0.2 UI | 0, 0.029 and 0.071 | | core extracted | met |
| `oshtia_chan` eye at tt and ff_hot, from `make chan-eye` at 8fe65ef, before the supply-rejection change (no row) | no wrong bit, at most 0.2 UI | 0, 0.038 and 0.069 | 0, 0.079 UI, 329 mVppd, ff_hot | core extracted | met |
| Input-referred supply sensitivity, most from 1 to 350 MHz (project row) | at most 0.25 uA/mV (goal 0.1) | 0.120 | 0.236, ff_hot | core extracted | met, goal missed at every corner |
| `oshtia_chan` with 10 mVpp on the board's supply at 1, 10 and 100 MHz, 10 uApp, tt: bits wrong and jitter at the pads (project rows) | 0, at most 0.2 UI | 0, 0.050 to 0.083 | 0.083, 10 MHz | core extracted | met |
| Pair's coupling, converters' outputs, worst from 1 to 500 MHz (project row, `rgc_pair`) | at most -40 dB | -61.8 | -59.6, ss_cold | pair extracted | met |
| AC crosstalk of `oshtia_dual`, worst from 1 to 350 MHz (goal, gates nothing) | at most -30 dB | -71.1 | -61.7, ss_cold | pair extracted | met |
| Victim's eye at 10 uApp with the other channel at 500 uApp, from `make dual-eye` at 8fe65ef, before the supply-rejection change (no row) | no wrong bit, at most 0.2 UI | 0, 0.099 | 0, 0.114 UI, ff_cold; los held low lit and high dark | pair extracted | met |
| Planted faults, each turning its item failing | 4 | | | | all caught |
| Least VDS - VDSAT, 0 to 500 uA (project row) | at least 50 mV | 221 | 66, ss_cold | core extracted | met |
| The same at 1.71 and 1.89 V (project row) | at least 50 mV | 164, 210 | 66, ss_cold at 1.71 V | core extracted | met |
| Input noise at 1.71 and 1.89 V (project row) | at most 400 nA | 321, 328 | 387, ff_hot at 1.89 V | core extracted | met |
| TIA loop phase margin at 1.71 and 1.89 V (project row) | at least 45 deg | 57.6, 54.6 | 47.5, ss_cold at 1.89 V | core extracted | met |
| Offset loop gain at 1 Hz (project row) | at least 5 | 580 | 196, ff_hot | core extracted | met |
| res_high_po noise against 4kT/R (project row) | 0.95 to 1.05 | 1.000 | 1.000 | lone resistor | met |
| RGC input resistance at 1 MHz, block alone (project row, `rgc_core`) | at most 30 Ohm | 15.5 | 23.8, ss_hot | extracted | met |
| Feedback amplifier open-loop gain at 1 MHz, block alone (project row, `rgc_core`) | at least 26 dB | 30.3 | 29.6, ss_hot | extracted | met |
| DRC (KLayout and Magic) and LVS of `rgc_input`, `fb_amp` and `rgc_pair` | zero errors, match | | | layout | passed |

The rows of `signoff/oshtia.toml` hold at the five corners tt (1.8 V, 27 C), ss_cold
(1.71 V, -40 C, high R and C), ss_hot (1.71 V, 125 C, high R and C), ff_cold (1.89 V,
-40 C, low R and C) and ff_hot (1.89 V, 125 C, low R and C), and the offset row and the
two LOS mismatch rows at tt with 30 fixed-seed mismatch samples. The three supply rows
run each corner again at 1.71 and 1.89 V, which covers slow and cold at the high supply
and fast and hot at the low one.
The two block rows of `signoff/rgc_core.toml` run at tt, ss_hot and ff_cold.

The crossings of process and passives that CI does not run (sf and fs, slow with low R
and C, fast with high R and C) are in `doc/crossings.md`, written by `make crossings` at
commit c739a15, which has the circuits of the run above, with the `los` and `driver`
benches at every crossing too. Every row is met there with the RGC core extracted, with at
worst 397 nA of noise, 353 MHz of bandwidth, 56 mV of headroom, 47.5 degrees of TIA
margin, 49.9 us of settling and LOS levels of 8.38 uApp (deassert) and 2.61 uApp
(assert), except the stretch rows, the driver's edges at ff, 1.71 V and 125 C (260.2 ps
against 250 at 10 uApp) and the supply sensitivity at three crossings (0.259 to
0.295 uA/mV against 0.25), which `signoff/pending` lists. The crossings ran four at a
time in 43 min 46 s.

The second channel has its own configuration, `signoff/rgc_pair.toml`, because only
there is the pair of cores a drawn cell whose extraction the benches simulate: DRC and LVS
of `rgc_pair`, the pair's coupling row and the dual channel's AC crosstalk, a goal that
gates nothing. What these runs do not hold: substrate coupling between the channels
(Magic extracts no substrate network), mutual inductance between the bond wires and the
pads' own capacitance. The dual channel's operating point converges only through
ngspice's transient fallback at every corner, which signoff notes, and its AC crosstalk
is taken around that point.

Rows not met, and parts not built yet, are listed in `signoff/pending` with their best
figure and reason. `make check` prints that list through the sign-off run.

[`doc/datasheet.md`](doc/datasheet.md) gives the design, the pins, the operating conditions,
every row with its least, typical and greatest figure over the corners, the LOS levels
and times, the model's sensitivity and long eyes, and the plots.
[`doc/design.md`](doc/design.md) is the guide for the design team: the devices of the RGC
core and the operating points, the LOS detector and how its thresholds are found, the
layout, the benches and how they find devices by their terminals, the model and the
planted faults.

## Use

| Command | What it does |
|---|---|
| `make eye` | runs the main job, the PRBS7 eye of the whole chain at tt for 10 and 500 uApp, and prints its figures |
| `make check` | runs the Tcl unit tests and `signoff run` on every configuration in `signoff/` |
| `make chan-eye` | runs the PRBS7 eye of `oshtia_chan` at its pads at tt and ff_hot for 10 and 500 uApp, outside CI, and writes `doc/chan_eye.md` |
| `make dual-eye` | runs one channel's PRBS7 eye at 10 uApp with the other at 500 uApp, and the dark channel's `los`, on the drawn pair at tt and ff_cold, outside CI, and writes `doc/dual_eye.md` |
| `make crossings` | runs the short benches once at nine crossings of the specification's ranges, outside CI, and writes `doc/crossings.md` |
| `make layout` | draws `rgc_input`, `fb_amp` and the pair `rgc_pair` into `build/layout/` with Magic; `make check` runs it before the sign-off |
| `make model` | compiles `model/oshtia_rx.va` with OpenVAF into `build/model/oshtia_rx.osdi`; `make all` and `make check` run it |
| `make long-eyes` | fits the model at the five corners, runs its long PRBS7 and PRBS15 eyes and the BER 1e-12 sensitivity, outside CI, and writes `doc/long_eyes.md` |
| `make los-times` | fits the model at the five corners and runs its LOS assert and deassert times through dark, 10 uApp, dark, 500 uApp and dark, outside CI, and writes `doc/los_times.md` |
| `make los-step` | runs one light step (dark, 10 uApp, dark) of the transistor LOS detector on the first limiting stage at tt, outside CI, and writes `doc/los_step.md` |
| `make los-noise` | runs the LOS detector with seeded noise alone at tt and ff_hot, outside CI, and writes `doc/los_noise.md` |
| `make layout-png` | rewrites `doc/rgc_core_layout.png` and `doc/rgc_pair_layout.png` from the drawn core and pair through KLayout (`$PYTHON_EXE`), outside CI |
| `make plots` | runs `ac` at tt and ss_hot, `noise`, `eye` and `mb_sweep` at tt into `build/plots/`, and rewrites the datasheet plots `doc/plot_*.png` from them with `tools/plots.py` (`$PYTHON_EXE`, matplotlib installed from PyPI into `build/python/` on the first run), outside CI. `build/plots/made.txt` names the commit and date of the plots. |
| `make` | rewrites the generated PRBS7 stimulus `benches/prbs7.inc` |

With the RGC core extracted, the chain netlist holds about 770 device instances, one for
each drawn finger. The `eye` transient runs at a 50 ps step ceiling with KLU, where it
took 7 minutes at the 10 ps ceiling it had before (`doc/design_notes.md`, Eye transient
time). The run named under Results took 10 min 34 s of wall time from a fresh clone on
this machine's eight cores with nothing beside it, and the same run at f8db71a, which
changed documents only, 11 min 18 s with the same figures; `make signoff` runs the three
configurations at once, so the pair's runs share the cores with the receiver's. In the
run at f8db71a each run of a bench took, from its first file to its last, under that
load:

| Bench | Runs | Seconds a run |
|---|---|---|
| `mb_sweep` | 5 | 118 to 190 |
| `eye` | 10 | 55 to 91 |
| `chan` | 2 | 73 to 96 |
| `ripple` | 3 | 67 to 71 |
| `driver` | 5 | 47 to 65 |
| `dual_ac` (`rgc_pair`) | 5 | 28 to 72 |
| `model` | 5 | 30 to 39 |
| `loops` | 5 | 25 to 38 |
| `startup` | 5 | 24 to 35 |
| `los` (5 corners and 30 samples) | 35 | 22 to 31 |
| `pair_coupling` (`rgc_pair`) | 5 | 14 to 19 |
| `tia_loop`, `headroom`, `noise`, `ac`, `offset` | 10 to 35 each | 4 to 16 |
The make targets outside CI ran together after the CI run at 099dfbe, so their times are
longer than alone:
`make chan-eye` 9 minutes, `make dual-eye` 15, `make los-times` 16, `make los-step` 15 and
`make los-noise` 12. `make los-times`, `make los-step` and `make los-noise` started while
the design notes had edits not yet committed (documents only), which their records note.
Alone, `make long-eyes` takes about 22 minutes on two cores and `make plots` about 15;
`make crossings` now runs four crossings at a time on two cores each.

The project needs these tools on the machine: `signoff`, the sign-off command, whose
last line is the verdict (only `SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means that
everything that failed is on the pending list); ngspice; Magic; OpenVAF; tclsh 8.6 with
tcltest; and the sky130A PDK under `$PDK_ROOT`. The layout picture also needs KLayout's Python
module, which `$PYTHON_EXE` has. `.ci/run` installs Tcl and make from the distribution when
they are missing and stops with a message when a tool that no package provides is
missing.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each
size beside the device. `cells/oshtia_rx.spice` wires them with estimated wire loads.

| Cell | Contents | Ports |
|---|---|---|
| `bias` | nfet and pfet mirror masters fed by the 50 uA bench reference | `iref nbias pbias vdd vss` |
| `rgc_input` | common-gate M1, booster MB with load RB, M1 bias sink MS, X load MP, filtered local masters | `in sense x boost gate nbias pbias vdd vss` |
| `fb_amp` | follower M2, class-AB gain stage (M3 with the pfet pull-up M3P whose gate follows M2 through 5 pF), MIM compensation to `vss`, pfet follower M4, feedback RF | `x fb out nbias vdd vss` |
| `s2d` | nfet pair, second input through a 0.5 MHz RC low-pass whose capacitor is split 3/7 to `vss` and 4/7 to `vdd` behind a two-pole ladder, split resistive loads | `in outp outn corrp corrn nbias vdd vss` |
| `la_stage` | resistively loaded nfet pair with neutralization (three instances) | `inp inn outp outn nbias vdd vss` |
| `offset_loop` | RC integrator with floating capacitors around a small amplifier, correction pair into the converter loads | `inp inn corrp corrn nbias vdd vss` |
| `los_detector` | preamp, weak-inversion full-wave max-detector into a 1 us RC, replica on a resistor string whose tap `los` switches for the hysteresis, comparator, CMOS output | `inp inn los nbias vdd vss` |
| `cml_driver` | nfet pair into 50 Ohm res_high_po back-terminations, 7 mA sink mirrored from `nbias`, a pfet that lifts the common node and steers the tail into padn while `sq` is high | `inp inn padp padn sq nbias vdd vss` |
| `decap` | 200 pF of nfet gate oxide behind 4.6 Ohm of res_high_po, one channel's supply decoupling, in the benches' supply | `vdd vss` |
| `pd_filter` | 500 Ohm of res_high_po from `vdd` and 100 pF of nfet gate oxide to `vss`: the photodiode's cathode supply | `pdbias vdd vss` |
| `rgc_pair` | both channels' RGC cores, drawn side by side (`layout/rgc_pair.tcl`) | `in1 sense1 x1 boost1 gate1 fb1 out1 nbias1 pbias1 in2 ... pbias2 vdd vss` |
| `oshtia_rest` | the channel around its RGC core: bias, converter, limiting stages, offset loop, LOS detector | `tia_out c0p c0n outp outn los iref nbias pbias os_corrp os_corrn corrp corrn vdd vss` |
| `oshtia_core` | every block and `pd_filter`, with the three loop breaks and `nbias` as ports | `in pdbias outp outn los iref sense boost gate fb x os_corrp os_corrn corrp corrn nbias vdd vss` |
| `oshtia_rx` | the receiver, loops closed, outputs for 200 fF | `in pdbias outp outn los iref vdd vss` |
| `oshtia_chan` | the channel for the board: the receiver with `cml_driver` on its outputs, `sq` on `los` | `in pdbias padp padn los iref vdd vss` |
| `oshtia_dual` | two channels on `rgc_pair`, sharing the supply pins, each with its `pd_filter` | `in1 in2 pdbias1 pdbias2 padp1 padn1 padp2 padn2 los1 los2 iref1 iref2 vdd vss` |

The devices of the drawn core with their terminals, the operating points and the layout
are described in [`doc/design.md`](doc/design.md).
