# Oshtia

Oshtia is the receiver front end of a 500 Mb/s plastic-fibre link for automotive and
industrial nodes, built in SKY130 with 1.8 V devices. A photodiode current of 10 uApp to
500 uApp enters a regulated-cascode (RGC) transimpedance amplifier, is turned into a
differential signal, and is amplified to a limited swing by three stages, while an RC loop
cancels the offset of the differential path. It runs from 1.71 to 1.89 V and from -40 to
125 C.

```
 photodiode                                                                  200 fF each
 1 pF, into in  +-----------+  x  +--------+ tia_out +-----+ c0 +----+ c1 +----+ c2 +----+
 -------------->| rgc_input |---->| fb_amp |----+--->| s2d |===>| la |===>| la |===>| la |==+==> outp, outn
                +-----------+     +--------+    |    +-----+    +----+    +----+    +----+  |
                                                | RC ref ^ corr                             |
                                                |        +------- offset_loop <-------------+
 iref (50 uA) ---> bias ---> nbias, pbias to every block
```

## Results

Figures of the full sign-off run that `make check` makes (`signoff run signoff/oshtia.toml`), run from a fresh clone on 2026-12-20; its verdict was SIGNOFF OPEN.
Every figure comes from the transistor schematic with junction areas and estimated wire
loads. No layout is extracted yet, so the rows that the specification takes with the RGC
core extracted are shown on the schematic, and the model row has no model yet.

| Row | Limit | tt | Worst, at | Status |
|---|---|---|---|---|
| Transimpedance of TIA and converter at 50 MHz | at least 60 dBOhm | 67.1 | 64.8, ff_hot | met on the schematic |
| -3 dB bandwidth with 1 pF | at least 350 MHz (stretch 450) | 678 | 554, ff_hot | met on the schematic, stretch met |
| Low-frequency corner of the chain | 300 to 1000 kHz | 502 | 374, ss_hot; 670, ff_cold | met |
| Input noise, 1 kHz to 350 MHz | at most 400 nA (stretch 300) | 329 | 392, ff_hot | met on the schematic, stretch missed |
| MB width against the sweep's minimum | at most 1.10 | 1.0003 | 1.0011, ss_cold | met |
| Output swing at 10 uApp, single-ended | at least 250 mVpp | 939 | 443, ff_hot | met |
| Data-dependent jitter at 10 and 500 uApp | at most 0.2 UI | 0.021, 0.047 | 0.069, ss_hot at 500 uApp | met |
| Bits wrong at the eye centre, 10 and 500 uApp | 0 | 0 | 0, every corner | met |
| Supply power at 1.8 V, 27 C | at most 28 mW | 12.6, 12.9 | | met |
| Residual output offset, 30 samples, 3 sigma | at most 20 mV | -9.8 to 10.1 | | met |
| TIA loop phase margin | at least 45 deg | 58.2 | 55.4, ss_cold | met |
| RGC loop phase margin | at least 45 deg | 97.1 | 92.7, ff_cold | met |
| Offset loop phase margin | at least 45 deg | 89.4 | 88.3, ss_hot | met |
| Settling after a supply ramp | at most 50 us | 26.6 | 34.2, ff_hot | met |
| Model bandwidth against the transistors | at most 10 % | | | no model yet, pending |
| Least VDS - VDSAT, 0 to 500 uA (project row) | at least 50 mV | 126 | 64, ss_hot | met |
| Offset loop gain at 1 Hz (project row) | at least 5 | 595 | 200, ff_hot | met |
| res_high_po noise against 4kT/R (project row) | 0.95 to 1.05 | 1.000 | 1.000 | met |

Met on the schematic means that the row is taken with the RGC core extracted in the
specification and that no layout exists yet. The rows hold at the five corners tt
(1.8 V, 27 C), ss_cold (1.71 V, -40 C, high R and C), ss_hot (1.71 V, 125 C, high R and
C), ff_cold (1.89 V, -40 C, low R and C) and ff_hot (1.89 V, 125 C, low R and C), and the
offset row at tt with 30 fixed-seed mismatch samples.

Rows not met, and parts not built yet, are listed in `signoff/pending` with their best
figure and reason. `make check` prints that list through the sign-off run.

## Use

| Command | What it does |
|---|---|
| `make eye` | runs the main job, the PRBS7 eye of the whole chain at tt for 10 and 500 uApp, and prints its figures |
| `make check` | runs the Tcl unit tests and `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs the short benches once at nine crossings of the specification's ranges, outside CI, and writes `doc/crossings.md` |
| `make` | rewrites the generated PRBS7 stimulus `benches/prbs7.inc` |

One `eye` transient of the whole chain (two pattern periods, 512 ns) took 32 s of wall
time here, and the whole of `.ci/run` from a fresh clone took 68 s on this machine's
eight cores, 64 s of it in the sign-off run.

The project needs these tools on the machine: `signoff`, the sign-off command, whose
last line is the verdict (only `SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means that
everything that failed is on the pending list); ngspice; tclsh 8.6 with tcltest; and the
sky130A PDK under `$PDK_ROOT`. `.ci/run` installs Tcl and make from the distribution when
they are missing and stops with a message when a tool that no package provides is
missing.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each
size beside the device. `cells/oshtia_rx.spice` wires them with estimated wire loads.

| Cell | Contents | Ports |
|---|---|---|
| `bias` | nfet and pfet mirror masters fed by the 50 uA bench reference | `iref nbias pbias vdd vss` |
| `rgc_input` | common-gate M1, booster MB with load RB, M1 bias sink MS, X load MP, filtered local masters | `in sense x boost gate nbias pbias vdd vss` |
| `fb_amp` | follower M2, class-AB gain stage (M3 with the pfet pull-up M3P whose gate follows M2 through 5 pF), MOS-capacitor compensation, pfet follower M4, feedback RF | `x fb out nbias vdd vss` |
| `s2d` | nfet pair, second input through a 0.5 MHz RC low-pass, split resistive loads | `in outp outn corrp corrn nbias vdd vss` |
| `la_stage` | resistively loaded nfet pair with neutralization (three instances) | `inp inn outp outn nbias vdd vss` |
| `offset_loop` | RC integrator with floating capacitors around a small amplifier, correction pair into the converter loads | `inp inn corrp corrn nbias vdd vss` |
| `oshtia_core` | every block, with the three loop breaks as ports | `in outp outn iref sense boost gate fb x os_corrp os_corrn corrp corrn vdd vss` |
| `oshtia_rx` | the channel, loops closed | `in outp outn iref vdd vss` |

`fb_amp` has an `nbias` port beyond the plan's list. The gain stage needs bias currents
that do not move with the resistor corner: the quiescent current of M3P and the 100 uA
sink beside M3 are mirrored from it. A first cut with M3's current set by a resistor
spread the loop bandwidth by 2.4 times over the corners.

Operating points from the `headroom` bench (schematic, volts), dark and at 500 uA of DC
photocurrent:

| Node | tt, dark | tt, 500 uA | ss_cold, dark | ss_cold, 500 uA | ff_hot, dark | ff_hot, 500 uA |
|---|---|---|---|---|---|---|
| input (VGS of MB) | 0.655 | 0.665 | 0.703 | 0.715 | 0.583 | 0.596 |
| gate of M1 | 1.401 | 1.333 | 1.497 | 1.437 | 1.272 | 1.192 |
| X | 1.362 | 1.375 | 1.477 | 1.490 | 1.225 | 1.237 |
| TIA output | 1.289 | 1.049 | 1.425 | 1.160 | 1.136 | 0.922 |
| converter output | 1.410 | 1.418 | 1.302 | 1.311 | 1.520 | 1.528 |

X is highest at ss_cold, where it leaves MP 0.22 V of the 1.71 V supply. The least
VDS - VDSAT there is MP's, 67 mV.

## Benches

The benches are plain ngspice decks in `benches/`. Each includes `cells/oshtia_rx.spice`,
the board (`board.inc`: the 1 pF photodiode with its shunt resistance and bias, the
reference pad and the 200 fF loads) and a supply with its bond-wire resistance.
The photocurrent flows into the input, and every bench starts from the operating point at
the mean photocurrent.

| Bench | Analysis | Figures |
|---|---|---|
| `ac` | AC of the whole chain at 5 uA | `z50_dbohm`, `bw_mhz` (TIA and converter), `lf_khz` (whole chain), `tia_dbohm`, `conv_gain`, `la_gain` |
| `noise` | .noise at the converter output | `in_rms_na`, the shares of MS, MP, RF and MB, and the referred density at 1 kHz to 10 MHz |
| `eye` | PRBS7 at 500 Mb/s, 100 ps edges, two pattern periods, `ipp` of 10 and 500 uA | `errors`, `height_mv`, `swing_mvpp`, `ddj_ui`, `power_mw` from `tools/eye.tcl` |
| `offset` | operating point, dark, 30 mismatch samples | `vos_mv`, `conv_offset_mv`, `loop_gain` |
| `loops` | Tian probes at the three loop breaks, at 5 and 250 uA | `rgc_pm_deg`, `tia_pm_deg`, `offset_pm_deg` |
| `startup` | 10 us supply ramp from zero, dark, 300 us | `settle_us` |
| `headroom` | DC sweep of the photocurrent from 0 to 500 uA | `margin_mv`, least VDS - VDSAT of the signal path |
| `mb_sweep` | command bench `tools/mb_sweep.tcl`, .noise at nine MB widths | `noise_ratio` |
| `res_noise` | a lone res_high_po against a plain resistor in .noise | `noise_ratio` |

`in_rms_na` is the converter output noise integrated from 1 kHz to 350 MHz, divided by
the transimpedance at 50 MHz. The eye measurement decides each bit of the second pattern
period at the eye centre, which lies half a UI after the mean zero crossing, and gives the
peak-to-peak spread of the zero crossings against the bit grid. `mb_sweep` finds MB by its
terminals (drain `boost`, gate `sense`, source `vss`), so it also serves an extracted
netlist.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, and the parent |
| `benches/` | ngspice decks, board includes, the generated PRBS7 stimulus |
| `tools/` | Tcl: the PRBS7 writer, the eye measurement, the MB width sweep, the crossings run and report |
| `tests/` | tcltest suites (`tests/all.tcl`), their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design notes |
