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

Figures of the last full sign-off run (`signoff run signoff/oshtia.toml`, RUN_PLACEHOLDER).
Every figure comes from the transistor schematic with junction areas and estimated wire
loads. No layout is extracted yet, so the rows that the specification takes with the RGC
core extracted are shown on the schematic, and the model row has no model yet.

RESULTS_PLACEHOLDER

Rows not met, and parts not built yet, are listed in `signoff/pending` with their best
figure and reason. `make check` prints that list through the sign-off run.

## Use

| Command | What it does |
|---|---|
| `make eye` | runs the main job, the PRBS7 eye of the whole chain at tt for 10 and 500 uApp, and prints its figures |
| `make check` | runs the Tcl unit tests and `signoff run` on every configuration in `signoff/` |
| `make` | rewrites the generated PRBS7 stimulus `benches/prbs7.inc` |

TIMING_PLACEHOLDER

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
| `fb_amp` | follower M2, common source M3 with load R3 and a fixed pfet source, pfet follower M4, feedback RF | `x fb out nbias vdd vss` |
| `s2d` | nfet pair, second input through a 0.5 MHz RC low-pass, split resistive loads | `in outp outn corrp corrn nbias vdd vss` |
| `la_stage` | resistively loaded nfet pair with neutralization (three instances) | `inp inn outp outn nbias vdd vss` |
| `offset_loop` | RC integrator with floating capacitors around a small amplifier, correction pair into the converter loads | `inp inn corrp corrn nbias vdd vss` |
| `oshtia_core` | every block, with the three loop breaks as ports | `in outp outn iref sense boost gate fb x os_corrp os_corrn corrp corrn vdd vss` |
| `oshtia_rx` | the channel, loops closed | `in outp outn iref vdd vss` |

`fb_amp` has an `nbias` port beyond the plan's list. It feeds the fixed pfet source that
carries most of M3's current, because a current set by R3 alone spread the loop
bandwidth by 2.4 times over the corners.

OPPOINT_PLACEHOLDER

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
| `tools/` | Tcl: the PRBS7 writer, the eye measurement, the MB width sweep |
| `tests/` | tcltest suites (`tests/all.tcl`), their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design notes |
