# Oshtia receiver front end

Oshtia is one channel of a 500 Mb/s optical receiver front end for plastic-fibre links in
cars and factories. It takes the current of a photodiode of 1 pF, from 10 uApp to
500 uApp, and gives a limited differential signal of about 1 Vpp per side into 200 fF.
A loss-of-signal output, `los`, is high while the light carries no data. The channel for
the board, `oshtia_chan`, drives a 100 Ohm line from a CML driver that `los` squelches. It is built in
SKY130 with 1.8 V devices only and runs from 1.71 to 1.89 V and from -40 to 125 C.

```
 photodiode                                                                  200 fF each
 1 pF, into in  +-----------+  x  +--------+ tia_out +-----+ c0 +----+ c1 +----+ c2 +----+
 -------------->| rgc_input |---->| fb_amp |----+--->| s2d |===>| la |=+=>| la |===>| la |==+==> outp, outn
                +-----------+     +--------+    |    +-----+    +----+ |  +----+    +----+  |
                                                | RC ref ^ corr        |                    |
                                                |        +-------------|--- offset_loop <---+
                                                                       +==> los_detector ------> los
 iref (50 uA) ---> bias ---> nbias, pbias to every block                    (high while no signal)
```

The transimpedance amplifier (TIA) is a regulated-cascode (RGC) input stage, `rgc_input`,
followed by a shunt-feedback amplifier, `fb_amp`, with a 600 Ohm feedback resistor. The
converter `s2d` is a differential pair whose second input sees the TIA output through a
0.5 MHz RC low-pass, so the pair passes the data and rejects the mean photocurrent. Three
resistively loaded limiting stages `la_stage` follow, and `offset_loop`, an RC integrator
of the output, feeds a correction current back into the converter loads. The converter
RC sets the low-frequency corner of the chain near 0.5 MHz. `los_detector` rectifies the
first stage's outputs against a replica threshold and drives `los`. `bias` mirrors the
50 uA reference into every block.

## RGC input stage

Against an input resistance R, the photodiode's 1 pF sets a pole at 1/(2 pi R 1 pF),
which is 1.6 GHz for 100 Ohm, so the input must stay near or below 100 Ohm over the band.
A plain common-gate stage gives 1/gm1, about 100 Ohm here at low frequency and more
above. In the RGC stage the booster MB senses the input and drives
the gate of M1, which divides that by 1 + gmB RB:

| Device | Role | Size |
|---|---|---|
| M1 | common gate, in its own p-well with the body at `in` | 130 / 0.25 um |
| MB | booster, common source from the input | 20 / 0.15 um |
| RB | booster load | 7.5 kOhm |
| CB | booster pole on the gate of M1 | 4 pF MIM |
| MS | M1 bias sink, at least 630 uA, degenerated | 210 / 1 um, 350 Ohm |
| MP | load of X, 20 to 110 uA above MS | 340 / 0.5 um pfet |

The input sits at VGS of MB, 0.58 V to 0.72 V over the corners. MS carries the whole
overload photocurrent and leaves M1 at least 125 uA at 500 uA of light, so M1 never cuts
off. X, the drain of M1, drives the feedback amplifier, whose follower M2 and gain stage
M3 run near threshold to keep X below the supply at ss and -40 C.

## Why the booster is slow

The booster closes its loop near 40 MHz at tt, because CB (4 pF) on the gate of M1 makes
its dominant pole with RB. The input resistance is 14 Ohm at 1 MHz and rises as the
booster gain falls, which is an inductive rise, up to about 40 MHz. There the photodiode's
1 pF is still 4 kOhm, so nothing resonates. Above it the input flattens towards 1/gm1 and
stays resistive, 78 Ohm at 50 MHz and 119 Ohm at 350 MHz at tt (152 Ohm at ss_hot). The
input pole against the photodiode therefore lies above 1 GHz, and the feedback amplifier,
not the input, sets the bandwidth. A fast booster would move the inductive rise up to the
band edge, where it meets the photodiode capacitance and peaks.

A faster booster would cost more than it gives. Its drain noise reaches the gate of M1
through CB and is scaled by Ctot/CB. With CB smaller, MB's noise is multiplied by
w Ctot over more of the band, where Ctot is the capacitance on the input. The RGC loop
also loses its margin, because the booster pole moves next to the input pole. A copy of
an earlier chain (schematic, RF 506 Ohm) with smaller CB, run at the five corners and not
kept, gave the figures below. Its noise was integrated from 1 kHz to 316 MHz, where the
noise bench then stopped, so it reads about 5 % below the present bench.

| CB | Input noise at tt (nA) | Worst input noise (nA) | RGC loop margin, worst (deg) | Peaking, worst (dB) |
|---|---|---|---|---|
| 4 pF, as built | 329 | 393, ff_hot | 92.7 | 0.35 |
| 1 pF | 338 | 404, ff_hot | 79.2 | 0.80 |
| 0.25 pF | 347 | 408, ff_hot | 45.5 | 2.98 |
| none | 346 | 408, ss_hot | 22.3 | 8.99 |

With CB in place, MB's share of the input noise is about 23 nA out of 326 nA at tt, and
its width was chosen from a `.noise` sweep from 1.8 to 1280 um (`mb_sweep`). The noise
at the chosen width is within 0.1 % of the sweep's least at every corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `in` | input | photodiode anode; the photocurrent flows into this pin, which sits at 0.58 to 0.72 V |
| `pdbias` | output | photodiode cathode, fed by `pd_filter` from `vdd` through 500 Ohm and held to `vss` by 100 pF above 3.2 MHz; it carries the photocurrent, and the photodiode keeps at least 715 mV of reverse bias up to 500 uA (ss_cold, 1.71 V, `headroom` bench) |
| `outp`, `outn` | output | limited differential data, common mode 1.15 to 1.48 V over the corners, for 200 fF per side |
| `los` | output | loss of signal, 1.8 V CMOS, high while the input carries less than the assert level and until it rises above the deassert level; benches load it with 100 fF |
| `iref` | input | reference current, 50 uA into the pin |
| `vdd` | supply | 1.71 to 1.89 V |
| `vss` | ground | substrate and the p+ ring of the drawn core |

The photodiode cathode goes to `pdbias`, which `pd_filter` feeds from `vdd`. It must not
go to a supply of its own. The data sense is positive: more light drives `outp` above
`outn`.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.71 | 1.8 | 1.89 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference current into `iref` | | 50 | | uA |
| Photodiode capacitance | | 1 | | pF |
| Photocurrent, peak to peak (mean half of it) | 10 | | 500 | uApp |
| Data rate, NRZ | | 500 | | Mb/s |
| Load on each output | | 200 | | fF |
| Bond wire of `vdd` and of `vss` each, on the board | | 0.2, 1 | | Ohm, nH |

The process corners are tt at 1.8 V and 27 C, ss with high resistors and capacitors at
1.71 V, and ff with low resistors and capacitors at 1.89 V, each at -40 and 125 C. The
supply rows run every corner again at 1.71 and 1.89 V. Every bench feeds the supply and
ground pins through their bond wires, and each channel carries 200 pF of decoupling
behind 4.6 Ohm (`decap`), which damps the resonance of the wires with it near 250 MHz.
Mutual inductance between the wires and the pads' own capacitance are not modelled.

## Results

The figures come from the sign-off run of `.ci/run` at commit cea1cd3 on 2026-12-22, from
a fresh clone with an empty HOME (verdict SIGNOFF PASS for `signoff/oshtia.toml`,
`signoff/rgc_core.toml` and `signoff/rgc_pair.toml`), marked CI in the table, unless the
table names another run. That commit has the present circuits, the supply-rejection
change among them (photodiode cathode on `pdbias`, compensation MIM to `vss`, the
converter's split reference), and every bench has the supply and ground pins on their
bond wires and one channel's decoupling. Min
and max are taken over the five corners (and, for the supply rows, over both supply ends
at each), and typ is tt. "Extracted" means the transistor chain with `rgc_input` and
`fb_amp` extracted from their layout (capacitance) and the other blocks as schematics with
junction areas and estimated wire loads. "Model" means the Verilog-A model fitted at that
corner from the same netlists. "Long eyes" and "LOS times" are the runs of `make long-eyes`
and `make los-times` described below.

| Row | Limit | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Transimpedance of TIA and converter at 50 MHz | at least 60 | 66.6 (ff_hot) | 68.8 | 71.0 | dBOhm | extracted | CI |
| -3 dB bandwidth with 1 pF | at least 350 (stretch 450) | 369 (ss_hot) | 503 | 649 | MHz | extracted | CI |
| Low-frequency corner of the chain | 300 to 1000 | 353 (ss_hot) | 478 | 642 | kHz | extracted | CI |
| Input-referred noise, 1 kHz to 350 MHz | at most 400 (stretch 300) | 271 | 326 | 387 (ff_hot) | nA rms | extracted | CI |
| Input noise at the chosen MB width over the sweep's least | at most 1.10 | 1.0000 | 1.0000 | 1.0009 (ff_cold) | | extracted | CI |
| Output swing at 10 uApp, single-ended, 200 fF | at least 250 | 555 (ff_hot) | 960 | 1135 | mVpp | extracted | CI |
| Data-dependent jitter, PRBS7 at 10 uApp | at most 0.2 | 0.021 | 0.023 | 0.027 (ff_hot) | UI | extracted | CI |
| Data-dependent jitter, PRBS7 at 500 uApp | at most 0.2 | 0.034 | 0.072 | 0.083 (ss_hot) | UI | extracted | CI |
| Bits wrong at the eye centre, 10 and 500 uApp | 0 | 0 | 0 | 0 | bits | extracted | CI |
| Supply power at 1.8 V and 27 C, 10 and 500 uApp, LOS detector included | at most 28 | | 12.6, 13.5 | | mW | extracted | CI |
| Residual output offset, 3 sigma of 30 fixed-seed samples, tt | -20 to 20 | -8.5 | | 9.1 | mV | extracted | CI |
| TIA loop phase margin | at least 45 | 47.5 (ss_cold, 1.89 V) | 55.8 | 61.9 | deg | extracted | CI |
| RGC booster loop phase margin | at least 45 | 92.6 (ff_cold) | 97.1 | 101.0 | deg | extracted | CI |
| Offset loop phase margin | at least 45 | 88.2 (ss_hot) | 89.4 | 90.6 | deg | extracted | CI |
| Settling after a supply ramp from zero | at most 50 | 25.2 | 30.7 | 42.1 (ff_hot) | us | extracted | CI |
| Least VDS - VDSAT in the signal path, 0 to 500 uA | at least 50 | 65.8 (ss_cold, 1.71 V) | 221 | 309 | mV | extracted | CI |
| Offset loop gain at 1 Hz | at least 5 | 196 (ff_hot) | 580 | 1400 | | extracted | CI |
| Model bandwidth against the transistors | at most 10 | 0.31 | 0.31 | 3.56 (ss_cold) | % | model against extracted | CI |
| Model bandwidth, `in` to the outputs | at least 300 | 312 (ss_hot) | 420 | 542 | MHz | model | CI |
| LOS deassert level, rising PRBS7 amplitude | at most 10 | 3.62 | 5.36 | 7.97 (ff_hot) | uApp | schematic, TIA gain from extracted | CI |
| LOS assert level, falling PRBS7 amplitude | at least 2 | 2.75 (ss_cold) | 4.04 | 5.98 | uApp | schematic, TIA gain from extracted | CI |
| LOS hysteresis | 1 to 6 | 2.40 | 2.46 | 2.58 | dB | schematic, TIA gain from extracted | CI |
| LOS deassert level, 30 mismatch samples at tt | at most 10 | 3.90 | | 7.25 | uApp | schematic | CI |
| LOS assert level, 30 mismatch samples at tt | at least 2 | 2.95 | | 5.20 | uApp | schematic | CI |
| LOS assert and deassert times, 10 and 500 uApp | at most 100 (goal 10) | 0.008 | 0.009, 0.35 | 2.09 (ss_hot, after 500 uApp) | us | model | LOS times, before the supply-rejection change |
| RGC input resistance at 1 MHz, block alone | at most 30 | 9.8 | 15.5 | 23.8 (ss_hot) | Ohm | extracted | CI, `rgc_core` (tt, ss_hot, ff_cold) |
| Feedback amplifier open-loop gain at 1 MHz, block alone | at least 26 | 29.6 (ss_hot) | 30.3 | 30.3 | dB | extracted | CI, `rgc_core` (tt, ss_hot, ff_cold) |
| DRC (KLayout and Magic), LVS of `rgc_input`, `fb_amp` and `rgc_pair` | clean, match | | | | | layout | CI, `rgc_core`, `rgc_pair` |
| Sensitivity at a bit error ratio of 1e-12 (estimate) | | 5.39 (ss_cold) | 6.23 | 7.25 (ff_hot) | uApp | model ISI, `.noise` of extracted | long eyes, before the supply pins |

Every row is met. The stretch rows, which gate nothing, are missed: the bandwidth at
ss_cold (433 MHz), ff_hot (448 MHz) and ss_hot (369 MHz), and the noise at tt (326 nA),
ss_hot (345 nA), ff_cold (310 nA) and ff_hot (387 nA).
The crossings of process and passives that CI leaves out (sf and fs, ss with low R and C,
ff with high R and C) are in [crossings.md](crossings.md), from `make crossings` at
c739a15, which has the same circuits. Every row is met there, with at worst 397 nA of
noise (ss with low R and C at 125 C and 1.89 V), 353 MHz of bandwidth, 56 mV of headroom,
47.5 degrees of TIA margin, 49.9 us of settling and LOS levels of 8.38 uApp (deassert,
ff at 1.71 V and 125 C) and 2.61 uApp (assert, ss at 1.89 V and -40 C), except the
stretch rows, the driver's slowest edge at ff, 1.71 V and 125 C (260.2 ps at 10 uApp
against 250) and the supply sensitivity at three crossings (0.259 to 0.295 uA/mV against
0.25), which `signoff/pending` lists.

## Channel with the CML driver

`oshtia_chan` is the channel for the board: the receiver above with `cml_driver` on
`outp` and `outn` in place of the 200 fF, and the driver squelched by `los`. The driver
is an nfet pair with 50 Ohm back-terminations to `vdd` and a 7 mA sink mirrored from the
reference current, so its swing follows the back-termination's resistor corner. While
`los` is high it steers the whole tail into padn, and the pads hold padp - padn at about
+180 mV (a steady one).

| Pin of `oshtia_chan` | Direction | Description |
|---|---|---|
| `in`, `pdbias` | input, output | photodiode anode and cathode supply, as for `oshtia_rx` |
| `padp`, `padn` | output | CML data into 50 Ohm to `vdd` on the board (100 Ohm differential), back-terminated on chip; more light drives `padp` above `padn` |
| `los` | output | loss of signal, as for `oshtia_rx`; it also squelches the pads |
| `iref` | input | reference current, 50 uA into the pin |
| `vdd` | supply | 1.71 to 1.89 V; the driver's 7 mA is drawn from it through the pads' terminations too |
| `vss` | ground | as for `oshtia_rx` |

The benches load each pad with the board below, the same on both sides.

| Element of the pad load, a side | Value |
|---|---|
| pad and ESD at the pad | 0.5 pF |
| bond wire | 1 nH |
| package | 0.5 pF |
| termination at the far end, to the board's supply | 50 Ohm |

The driver's rows are the project's own, held at the five corners by the `driver` bench:
the three limiting stages and the driver on schematics, driven at the converter's output
levels for a dark and a lit bit that the chain with the RGC core extracted gives at that
corner, at 10 and 500 uApp (design guide, The driver bench). The channel's rows come from
the `chan` bench, the whole `oshtia_chan` with the RGC core extracted, at tt. The figures
are from the run named under Results.

| Row | Limit | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Differential swing at the pads, 10 and 500 uApp | at least 300 | 325.9 (ff_cold) | 358.9, 356.7 | 392.8 | mVppd | schematic, converter levels from extracted | CI |
| Data-dependent jitter at the pads | at most 0.2 | 0.0003 | 0.0006, 0.0024 | 0.0057 (ss_hot) | UI | schematic, converter levels from extracted | CI |
| Bits wrong at the pads | 0 | 0 | 0 | 0 | bits | schematic, converter levels from extracted | CI |
| 20 to 80 % rise at the pads, slowest | at most 250 | 87.5 | 134.7, 128.7 | 241.2 (ff_hot, 10 uApp) | ps | schematic, converter levels from extracted | CI |
| 20 to 80 % fall at the pads, slowest | at most 250 | 87.3 | 134.6, 128.3 | 241.6 (ff_hot, 10 uApp) | ps | schematic, converter levels from extracted | CI |
| Output resistance a side at 250 MHz, balanced and switched | 40 to 60 | 41.1 (ff_cold) | 49.0 to 50.8 | 59.7 (ss_hot) | Ohm | schematic | CI |
| Input capacitance a side at 250 MHz, wiring included | at most 200 | 173.6 | 179.8 | 189.7 (ff_cold) | fF | schematic | CI |
| Pad swing with `sq` high at 500 uApp | at most 20 | 8.1 | 8.6 | 9.4 (ss_hot) | mVppd | schematic | CI |
| Supply power of `oshtia_chan` at 1.8 V and 27 C, 10 and 500 uApp | at most 28 | | 24.9, 25.9 | | mW | extracted | CI |
| Bits wrong at the pads, whole channel, tt | 0 | | 0, 0 | | bits | extracted | CI |
| Data-dependent jitter at the pads, whole channel, tt | at most 0.2 | | 0.029, 0.071 | | UI | extracted | CI |

The edge rows hold with the first stage driven by sharp edges, as the `driver` bench
drives it. In the whole channel at ff_hot and 10 uApp the slowest pad edge fails the
250 ps limit, because the three stages do not limit 10 uApp there and pass the
converter's slow edges on to the driver (`signoff/pending`). The `chan` bench runs at tt
alone and prints no edges.

Typ gives the figure at 10 uApp, then at 500 uApp. The channel's power counts the
current that the far-end terminations feed into the pads. The sink's VDS - VDSAT, which
gates nothing, is 256 mV at tt and 11 mV at ss_hot with the inputs balanced, and during
the data at ss_hot it falls to -78 mV for about 170 ps at each crossing (design notes, CML
driver). The channel's eye at tt and ff_hot is in [chan_eye.md](chan_eye.md), from
`make chan-eye` at 8fe65ef, before the supply-rejection change.

## Two channels

`oshtia_dual` lays two channels side by side on one pair of supply and ground pins. Their
RGC cores are drawn as one cell, `rgc_pair`, as close as their rings allow (6.3 um between
the deep n-wells, the kit's least), and the benches of the pair simulate its extraction.
Each channel has its own reference current, LOS detector, driver and decoupling.

![Layout of the pair of RGC cores](rgc_pair_layout.png)

| Pin of `oshtia_dual` | Direction | Description |
|---|---|---|
| `in1`, `in2` | input | photodiode anodes, one a channel |
| `pdbias1`, `pdbias2` | output | photodiode cathode supplies, one a channel |
| `padp1`, `padn1`, `padp2`, `padn2` | output | each channel's CML pads, as for `oshtia_chan` |
| `los1`, `los2` | output | each channel's loss of signal |
| `iref1`, `iref2` | input | each channel's reference current, 50 uA |
| `vdd`, `vss` | supply, ground | shared by both channels, each behind its bond wire |

The photocurrent of the single-ended TIA leaves the chip through `vss`, so the shared
ground wire can carry one channel's light into the other's input. The figures
below are from the run named under Results at the five corners, simulated with the
extracted pair and the other blocks as schematics. Substrate coupling is not simulated,
because Magic extracts no substrate network, and neither are the wires' mutual inductance
or the pads' capacitance.

| Figure (dB) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| AC crosstalk, victim at 10 uApp's mean, aggressor at 500 uApp's, worst from 1 to 350 MHz (goal at most -30) | -71.1 | -61.7 | -66.7 | -72.4 | -65.4 |
| Pair's coupling, TIAs and converters alone, worst from 1 to 500 MHz (row, at most -40) | -61.8 | -59.6 | -60.7 | -63.4 | -59.9 |

Each figure is the victim's converter output (differential) from the other channel's
light over its output from its own light, and the two directions agree within 0.01 dB.
The input-referred supply sensitivity of one channel is the converter output per volt
between the chip's `vdd` and `vss`, with the board's supply driven behind its bond wire,
over the transimpedance at 50 MHz. These figures are from the `ac` bench in the run named
under Results:

| Supply sensitivity (uA per mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 100 kHz | 0.140 | 0.124 | 0.133 | 0.120 | 0.149 |
| 1 MHz | 0.094 | 0.102 | 0.064 | 0.132 | 0.122 |
| 10 MHz | 0.039 | 0.089 | 0.024 | 0.038 | 0.013 |
| 100 MHz | 0.090 | 0.158 | 0.107 | 0.069 | 0.027 |
| 350 MHz | 0.065 | 0.135 | 0.101 | 0.112 | 0.236 |
| most, 1 to 350 MHz (row, at most 0.25, goal 0.1) | 0.120 | 0.212 | 0.131 | 0.132 | 0.236 |

They count on the photodiode's cathode on `pdbias`, which follows the chip's `vss` above
3.2 MHz (design guide, Supply rejection).

With channel 1 at 500 uApp on a PRBS7 that runs 64 bits behind channel 2's, channel 2 at
10 uApp keeps every bit at tt and at ff_cold, then the worst corner of the AC crosstalk, with
0.099 and 0.114 UI of jitter at its pads (0.038 and 0.052 UI for one channel alone at tt
and ff_hot, [chan_eye.md](chan_eye.md)), and its `los` stays low. Dark, channel 2's `los`
stays asserted while channel 1 runs at 500 uApp. These runs are `make dual-eye`
([dual_eye.md](dual_eye.md)) and `make chan-eye`, outside CI, both at 8fe65ef, before the
supply-rejection change.

## Loss of signal

`los` rises when the data at the input falls below the assert level and falls again when
it rises above the deassert level, about 2.5 dB higher. The detector rectifies the first
limiting stage's outputs into a filter of about 1 us that charges within tens of
nanoseconds when data arrives, and compares it with a replica driven by a fixed fraction
of that stage's swing (the design guide describes it). The levels below are found by the
`los` bench: a stepped PRBS7 with the filter node held at the comparator's trips, on the
converter, the limiting stages and the offset loop as schematics, driven at the TIA output
with the level, gain and output resistance that the chain with the RGC core extracted
gives at that corner. They are taken from the CI run named under Results.

| Corner | Deassert (uApp) | Assert (uApp) | Hysteresis (dB) | First stage (mVppd per uApp) | Supply current (uA) |
|---|---|---|---|---|---|
| tt | 5.36 | 4.04 | 2.46 | 14.0 | 132.8 |
| ss_cold | 3.62 | 2.75 | 2.40 | 25.3 | 133.7 |
| ss_hot | 3.86 | 2.87 | 2.58 | 22.1 | 124.6 |
| ff_cold | 5.54 | 4.19 | 2.44 | 12.1 | 140.7 |
| ff_hot | 7.97 | 5.98 | 2.49 | 8.0 | 130.6 |

In 30 fixed-seed mismatch samples at tt the deassert level lies between 3.90 and
7.25 uApp and the assert level between 2.95 and 5.20 uApp.

A transistor run long enough for the filter costs hours a corner, so the times come from
the model, fitted at each corner from the `los` bench and the detector's own filter
(`make los-times`, [los_times.md](los_times.md), commit 8fe65ef, with the supply pins but
before the supply-rejection change). From the dark operating
point the model deasserts within 0.027 us of 10 uApp arriving, and asserts 0.21 to
0.60 us after 10 uApp stops and 1.1 to 2.1 us after 500 uApp stops, against the project's
limit of 100 us (goal 10 us). One transistor step at tt (`make los-step`,
[los_step.md](los_step.md), schematic, at 8fe65ef) took 0.039 us to deassert and 0.138 us to assert.
With seeded noise alone, sized from the `.noise` figure of the chain, `los` stayed asserted
for 5 us at tt and ff_hot with no crossing (`make los-noise`, [los_noise.md](los_noise.md),
schematic, at 8fe65ef).

## Sensitivity and long eyes

The Verilog-A model, fitted at each corner from the block benches with the RGC core
extracted, runs the records that are too long for the transistor chain (`make long-eyes`,
written to [long_eyes.md](long_eyes.md) at commit 91338f1, before the supply pins and
the decoupling, and not run again since). The sensitivity for a bit
error ratio of 1e-12 is the input swing at which the eye opening, referred to the input,
is 2 Q = 14.06 times the input noise. The opening is that of a PRBS15 eye in the linear
range of the model, as a fraction of the swing without ISI, and the noise is the `.noise`
figure of the transistors at the same corner. It is an estimate, because the model's
transients are noiseless.

| Corner | Input noise (nA rms) | Linear eye opening | Sensitivity (uApp) |
|---|---|---|---|
| tt | 325.8 | 0.736 | 6.23 |
| ss_cold | 279.2 | 0.729 | 5.39 |
| ss_hot | 360.6 | 0.710 | 7.14 |
| ff_cold | 304.4 | 0.697 | 6.14 |
| ff_hot | 376.3 | 0.730 | 7.25 |

The long eyes of the model ran at tt and at ff_hot, the corner of the worst sensitivity,
with no wrong bit in any of them:

| Pattern | Input (uApp) | Bits | Jitter at tt (UI) | Jitter at ff_hot (UI) | Swing at ff_hot, single-ended (mVpp) |
|---|---|---|---|---|---|
| PRBS7 | 10 | 8128 | 0.027 | 0.031 | 533.9 |
| PRBS7 | 500 | 8128 | 0.021 | 0.026 | 890.3 |
| PRBS15 | 10 | 32767 | 0.139 | 0.169 | 598.6 |
| PRBS15 | 500 | 32767 | 0.122 | 0.145 | 890.4 |

PRBS15 shows five to six times the jitter of PRBS7. Its runs of up to 15 equal bits let
the converter's 0.5 MHz low-pass follow the data for 30 ns, and the shifted threshold
moves the zero crossings after each run. The jitter row of the specification is held on
PRBS7, where the runs are at most 7 bits. Note that the model's TIA is linear, so at
500 uApp it leaves out the large-signal edges of the transistor TIA and shows less jitter
than the transistor chain (0.021 UI against 0.072 UI for PRBS7 at tt).

## Curves

The plots are made by `make plots` (`tools/plots.py`) from fresh runs of the benches. The
ones below were written at commit 77c3b00, before the LOS detector, the driver and the
supply pins were added, and were not made again since. The detector loads the first limiting stage, after the converter output
where the transimpedance, noise and MB curves are taken. Against the eye runs with the
same circuits as 77c3b00, the CI run at 9bdf670 (with the LOS detector) at tt moved the eye by at most 0.001 UI of jitter
and 1 mV of height and swing. Every curve is the transistor chain with the RGC core
extracted, at tt unless the legend names ss_hot.

![Transimpedance of TIA and converter against frequency at tt and ss_hot](plot_transimpedance.png)

The transimpedance is taken between the photodiode current and the converter outputs, with
the 1 pF photodiode and the limiting stages as load. ss_hot has the least bandwidth of the
locked corners.

![Input-referred noise density at tt](plot_noise.png)

The density is the converter output noise referred by the transimpedance at 50 MHz, as
the noise row is. Below the 0.5 MHz corner of the converter it therefore shows the noise
that the converter passes, not the noise at the input.

![Input impedance against frequency at tt and ss_hot](plot_input_impedance.png)

![Eye of outp - outn at tt, 10 and 500 uApp](plot_eye.png)

The eye is the second PRBS7 period of the `eye` bench, folded over 2 UI.

![Input noise against MB width at tt](plot_mb_sweep.png)

![RGC core layout, rgc_input left and fb_amp right](rgc_core_layout.png)

The drawn core (`make layout-png`) is 119.8 x 269.7 um for `rgc_input` and 55.4 x 269.9 um
for `fb_amp`, each in deep n-well inside an n+ ring to `vdd` and a p+ ring to `vss`.
