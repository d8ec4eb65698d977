# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are
from schematic simulations at the corner named.

## TIA

**X too high.** With M2 and M3 at 5 to 10 uA per um, X sat at 1.56 V at tt and left MP
no headroom. Running both near threshold (about 2 uA per um) brings X to 1.34 V at tt
and 1.45 V at ss_cold. Note that in these models VGS at 2 uA per um is about the same at
L = 0.15 um and 0.5 um (ss_cold 0.769 V against 0.749 V), so the longer M2 and M3 do not
lower X by themselves. They stay at 0.5 um as planned.

**RGC loop margin of 22 degrees.** The booster pole sat next to the input pole. The
booster is now slow on purpose (4 pF at its drain, RB 7.5 kOhm, unity gain near 40 MHz),
which gives at least 86 degrees, and keeps the input impedance from turning inductive
against the photodiode capacitance.

**TIA loop unstable, 15 dB of peaking.** The loop gain was about 20 with no dominant
pole. A dominant pole at the M3 drain fixed it, and a wide M4 (300 um) removed the last
4 dB, which came from 1/gm4 being close to RF.

**Bandwidth spread of 2.4 times over corners.** M3's current was set by R3 alone, and
the MIM spread added to it. A fixed pfet source from nbias carries most of M3's current
and a MOS capacitor sets the pole, for a spread of 1.75 times.

**Noise of 930 nA.** The local MP master had no filter and passed a 13 times mirror of
the bias cell's noise to X. MS and the MP reference now hang on one filtered node
(50 kOhm, 5 pF), so noise above that node cancels at X, both are degenerated, and MP's
gate has 12 pF.

**Dark output at 1.48 V at ss_cold.** MP lost current at its low VSD. MP now sources
about 75 uA more than MS sinks at tt.

**M3 in triode at 500 uA, ss_hot.** Its drain fell to 0.11 V. The wider M4 raised it.

**Light-off edge late by 0.34 UI at 500 uApp.** The first chain read 0.39 to 0.52 UI of
jitter at 500 uApp. When the light turns off, X falls by about 0.2 V, M3 cuts off and
n3 must rise by about 0.3 V, and only about 140 uA (the pfet source and R3) pulled it up
against 0.75 pF, so n3 slewed at 0.19 V/ns. Doubling that pull-up only took the jitter to
0.26 UI, because the slew relative to the loop bandwidth is set by I/gm. The gain stage
is now class AB: the gate of a pfet pull-up (M3P) follows n2 through 5 pF. A narrower M3
with a 100 uA sink beside it balances the peak currents of the two edges, and the
compensation is a 1.2 pF nfet MOS capacitor with a 120 Ohm zero resistor that cancels
the X pole. The chain now reads at most 0.07 UI.

**Class-AB stage with low loop gain.** A short-L pfet pull-up dropped the loop DC gain
to 6.7 through its output conductance. M3P is at L = 0.35 um.

**Pfet compensation capacitor at threshold.** A pfet MOS capacitor from n3 to vdd sat at
its threshold at ss_cold, where n3 is highest. An nfet with its gate on vdd stays
inverted at every corner.

**Bias filters too slow.** 1 MOhm filters on the MP and M3P references took 70 to 87 us
to settle, against the 50 us start-up row. Every bias RC is now 0.6 us or less, with a
large capacitor and a small resistor, because the noise of such a filter scales as
1/(R C^2).

**M3 sink in triode at full light.** A copy of nbias at 10 uA per um for the 100 uA sink
beside M3 read -58 mV of VDS - VDSAT at ss_hot and 500 uA, where n3 is lowest. It now
runs at 2.5 uA per um from a master of its own (126 mV at tt, 64 mV at ss_hot). The
quieter alternative, a resistor, would load n3 and cut the loop gain.

**Noise of 413 nA at ff_hot.** After the second TIA cut, the largest shares at ff_hot
were MP (32 % of the noise power), RF (9 %), MS (7 %), and the converter pair (11 %). The
converter's input noise voltage is divided by a transimpedance of only 0.45 kOhm, so it
weighs heavily. The converter now runs at 0.9 mA with twice the pair width and half the
load resistance, for the same gain and 1/sqrt(2) of the referred noise: 392 nA at
ff_hot. MP's share cannot drop much without more headroom at ss_cold, where X sits at
1.49 V and leaves MP 0.22 V.

**Converter tail headroom at ss_hot.** The converter tail kept 41 mV at ss_hot and
500 uA, where the TIA output is lowest (0.92 V). A wider converter pair (lower VGS) gives
70 mV.

**Offset loop slower after the converter change.** Halving the converter load halved
the offset loop gain, so start-up at ff_hot reached 47.6 us. The integrator input
resistors are halved to 1 MOhm, which restores the loop bandwidth and gives 34 us.

## Crossings and the noise margin

The first chain met every row at the five locked corners, but `make crossings` and a
look at the noise shares showed four failures. The figures below are from the schematic,
in `signoff sim` runs of `ac`, `noise`, `headroom` and `loops` at the crossings (the
names are those of `doc/crossings.md`).

**Headroom of M3K and M3 at sf.** At sf, 1.8 V, 27 C, M3K read -7 mV and M3 13 mV of
VDS - VDSAT at 500 uA. There the TIA output falls to 1.0 V at full light and M4 needs
0.87 V of VSG at 1.5 mA, so n3 drops to 0.12 V. The output sat lower than it had to,
because MP sourced 90 to 190 uA more than MS over the corners and that excess flows
through RF as well. MP is now 340 um instead of 380 um (an excess of 20 to 110 uA), M4 is
800 um, and M3K and its master run at 0.8 uA/um (120 um at L = 1 um). sf then read
55 mV, but the first `make crossings` run after these changes found M3 at 43 mV at sf
with 1.89 V, because the higher supply raises both the MP excess and M4's current. M4 is
now 1000 um, which gives 71 mV at sf and 59 mV at sf with 1.89 V. A longer MP (L = 1 um
at the same W/L, for less excess spread) was tried for that case and dropped: the larger
capacitance on X raised the noise by 16 nA and left sf at 31 mV. Two other cuts were tried and dropped. A pfet current source in place of the M4
pull-up R4 kept M4's current down at full light but peaked the TIA by up to 3.4 dB and
raised the noise by 25 nA. A wider M3 (120 um) lowered X and the output with it, which
took sf to 16 mV and the TIA margin to 41 degrees. A larger pull-up R4 (1.35 kOhm, for
less M4 current at full light) gained 15 mV at sf but left the TIA loop 44 degrees at
ss, 1.89 V, -40 C.

**Headroom of MS at ff, 1.71 V, 125 C, high R and C.** The input sits lowest there
(0.55 V) and the degeneration drop is largest, so MS kept 21 mV. MS, its local master and the MP reference nfet are twice as wide (210 um, ratios
kept), which gives 73 mV.

**TIA margin at ss, 1.89 V, -40 C.** The loop crossed at 520 MHz with 49 degrees and
1.4 dB of peaking. The compensation capacitor is now 1.35 pF (was 1.2 pF), for 50 degrees
or more at every crossing and 0.9 dB of peaking at the worst one. 1.5 pF gave 55 degrees
but only 396 MHz at ss, 1.71 V, 125 C with low R and C.

**Noise 2 % under the limit.** `in_rms_na` was 392 nA at ff_hot and 397 nA at ss, 1.71 V,
125 C with low R and C, which leaves nothing for the extracted core. MP (31 % of the noise
power), RF (9 %), MS (8 %) and the converter pair (10 %) lead the ranking. MS and MP carry
the 625 uA overload bias and have no headroom for more degeneration, so the cuts went
elsewhere. RF is 600 Ohm instead of 506 Ohm, which lowers its own noise and refers the
amplifier, converter and later stages to the input through a larger transimpedance. The
smaller MP excess takes 5 % off MP's share. The converter pair is 288 um (was 192 um),
which gives more gm for the same current and lifts its tail margin from 48 mV to 67 mV at
ff, 1.89 V, 125 C with high R and C, where the larger TIA swing had cost it. The stronger
compensation removes the peaking that lifted the noise near 350 MHz. The worst figure is
now 361 nA (ss, 1.71 V, 125 C, low R and C) and 358 nA at ff_hot. The price is bandwidth:
the worst crossing reads 430 MHz instead of 526 MHz, still above the 350 MHz row, and the
450 MHz stretch row is now missed at ss_hot (440 MHz) and at three crossings.

## MB width and the booster bandwidth

The RGC input-noise equation of "A 12-Channel, 30 Gb/s, 0.18 um CMOS Front-End Amplifier
for Parallel Optic-Fiber Receivers" (section 3.1, equation 2) has resistors RS and R1
and a booster at full bandwidth. In our stage the two resistor terms become the channel
noise of MS (degenerated by 350 Ohm) and of MP, which do not depend on MB, and the
booster term keeps the booster's own gain A:

```
i_eq^2 = i_MS^2 + i_MP^2 + 8kT / (3 gmB) * |gdsS + j w Ctot|^2 * |A / (1 + A)|^2

A = gmB / (1/RB + gdsB + j w CB)
```

Ctot is the capacitance on the input (the 1 pF photodiode, the gate of MB, the source
side of M1, the drain of MS and the wires) and CB the capacitance on the gate of M1 (the
4 pF MIM and M1's gate). The output conductance of MS, gdsS, stands where the paper has
1/RS and is negligible. With CB = 0 the booster has full bandwidth, A/(1 + A) is a
constant near 1, and the term is the paper's, rising as (w Ctot)^2 up to the band edge.
Our booster closes its loop near 40 MHz at tt. Above that, |A/(1 + A)| falls as gmB/(w
CB) and the term flattens to (8kT gmB / 3) (Ctot/CB)^2, because MB's drain noise current
now reaches M1's gate through the 4 pF and is scaled by Ctot/CB instead of being
multiplied by w Ctot. That part grows with gmB, so for this booster the equation has no
inner minimum and favours the narrowest MB.

`mb_sweep` evaluates the MB term at every width from that width's operating point (gmB,
gdsB, RB from the booster current, and the capacitances of MB, M1, MS and the MIM),
integrates it from 1 kHz to 350 MHz with the chain's own gain shape and divides by the
transimpedance at 50 MHz, as `in_rms_na` does. MB runs from 1.8 um (four fingers at the
kit's least width) to 1280 um. Figures are in nA, from the schematic after the crossings
changes (`signoff sim signoff/oshtia.toml mb_sweep --corner tt,ff_hot`).

| MB (um) | tt, swept | tt, equation as built | tt, equation at full bandwidth | ff_hot, swept | ff_hot, equation as built | ff_hot, equation at full bandwidth | MS VDS - VDSAT at ff_hot (mV) |
|---|---|---|---|---|---|---|---|
| 1.8 | 305.5 | 11.1 | 121.8 | 359.4 | 15.7 | 116.4 | 388 |
| 5 | 304.4 | 14.1 | 106.2 | 358.0 | 18.9 | 104.0 | 318 |
| 10 | 303.8 | 16.1 | 97.2 | 357.5 | 21.3 | 96.2 | 252 |
| 20, chosen | 303.6 | 17.6 | 91.9 | 357.4 | 23.8 | 89.0 | 182 |
| 40 | 303.6 | 19.5 | 86.9 | 358.1 | 27.0 | 84.0 | 123 |
| 80 | 303.9 | 21.4 | 84.6 | 358.9 | 29.9 | 83.2 | 87 |
| 112 | 304.2 | 22.4 | 84.5 | 359.4 | 31.7 | 83.9 | 70 |
| 160 | 304.7 | 23.7 | 85.1 | 360.3 | 34.0 | 85.8 | 53 |
| 320 | 306.3 | 26.9 | 89.9 | 363.0 | 40.5 | 93.8 | 22 |
| 1280 | 316.7 | 39.9 | 124.9 | 379.3 | 67.1 | 137.2 | -34 |

The equation predicts an optimum of 112 um for a full-bandwidth booster at tt and 80 um
at ff_hot, on a floor that is flat within 1 % from 56 to 160 um. For the booster as
built it predicts the narrowest width at every corner. The swept noise is least at 28 um
at tt and at 20 um at ff_hot. In the first chain (RF 506 Ohm) the equation agreed with
MB's channel-noise share in the .noise run within 10 % from 1.8 to 320 um at tt and
ff_hot. What it leaves out is MB's flicker noise, which grows from 12 nA at 20 um to
21 nA at 1.8 um (tt) and turns the swept curve up again at narrow widths. The total
moves by 0.6 % at 1.8 um and 4.3 % at 1280 um at tt (0.6 % and 6.1 % at ff_hot), so the
curve has its minimum inside the sweep but is shallow, because MB's whole share stays
between 22 and 25 nA from 1.8 to 112 um. At the wide end the input falls with MB's VGS,
and MS, which is the device that stops working there, drops below 50 mV of
VDS - VDSAT from 112 um at ss_hot and 170 um at ff_hot and leaves saturation from
320 um at ss_hot and 640 um at ff_hot. M1 and MB keep over 300 mV across the sweep. MB stays at 20 um, within 0.03 % of
the swept least at tt and at the least at ff_hot, and it leaves MS 161 mV at ss_hot.

We keep the slow booster. A scratch copy of the first chain (RF 506 Ohm) with a smaller
MIM, not kept, gave these figures from `ac`, `noise` and `loops` at the five corners,
with MB at 20 um:

| MIM on the gate of M1 | `in_rms_na` tt | worst, corner | MB share, tt | `rgc_pm_deg` worst | `tia_pm_deg` worst | peaking worst (dB) | `bw_mhz` worst | `rin_50m_ohm` tt |
|---|---|---|---|---|---|---|---|---|
| 4 pF, as built | 329.0 | 392.5, ff_hot | 20.7 | 92.7 | 55.4 | 0.35 | 554 | 76 |
| 1 pF | 337.8 | 403.6, ff_hot | 59.4 | 79.2 | 54.7 | 0.80 | 547 | 35 |
| 0.25 pF | 346.9 | 408.1, ff_hot | 94.7 | 45.5 | 50.0 | 2.98 | 552 | 19 |
| none | 345.6 | 408.1, ss_hot | 98.4 | 22.3 | 33.5 | 8.99 | 637 | 15 |

A faster booster multiplies MB's noise by w Ctot over more of the band, so the noise row
fails at ff_hot from 1 pF down. It also takes RGC and TIA loop margin and adds peaking,
and it buys only a lower input impedance, which the band does not need. With 4 pF the
input impedance is 14, 76 and 112 Ohm at 1, 50 and 350 MHz at tt (after the crossings
changes), so the input pole
against the 1 pF photodiode lies above 1 GHz, and the TIA sets the bandwidth. With the
MIM cut to 8 fF the sweep does show the paper's minimum, at 112 um (339.9 nA against
345.7 nA at 20 um), where the equation puts it as well.

## Converter, limiting stages and offset loop

**Integrator feedforward.** The signal passing straight through the integrator
capacitors left a loop gain of about 0.3 from 1 to 200 MHz, so the converter gain
drooped and the bandwidth fell to 260 MHz at ss_cold. A 13.5 kOhm resistor in series
with each capacitor, about 1/gm of the integrator pair, fixed it.

**Peaking from the correction pair.** The large correction tails bypass the
degeneration resistor above a few MHz, so the pair worked at full gm and peaked the
chain by 10 % near 120 MHz at ss_cold. A 2 pF MIM between the correction gates fixed it.

**Tails out of saturation.** Tails mirrored straight from nbias need about 0.31 V at
125 C, which left the correction tails 100 mV into triode at ss_hot and the converter
tail in triode below 1 V of input. The CMFB pair had 30 mV at ss_cold. Local
low-overdrive tail masters, a wider correction pair, long CMFB devices and wider pfet
loads fixed these.

**Local master accuracy.** A 1 um sink copied from the 5 um nbias master gave 8.4 uA
instead of 10 uA, a narrow-width effect, and L = 1 um tails in weak inversion lost 15 to
30 % to DIBL, which left the correction pair at 0.25 mA at ss_cold. Every copy now uses
5 um fingers like the master, and the offset loop's tails are at L = 2 um.

**Converter tail too large.** A 500 um by 2 um tail slowed the tail node when 250 mVpp
overdrives the pair at a low input level, which gave 0.116 UI. A 150 um by 1 um tail gives
0.066 UI at the cost of some static headroom.

**Limiting gain of 26 at ff_hot.** Loads of 1.19 kOhm, 80 um pairs and 26 fF
neutralization capacitors bring it to about 50. Neutralization of 40 fF or more peaked
the response 2.7 times at ss_cold, where the MIM is high.

**Offset loop bandwidth spread, open.** The limiting gain spreads from 50 to 270 over the
corners, so the offset loop's unity gain moves from 28 to 124 kHz. Start-up at ff_hot is
38 us nominal and up to 46 us with mismatch, against 50 us. A constant-gm bias for the
limiting stages would narrow it.

**Low corner measured against the peak.** Measuring the low corner against the largest
gain picked up the high-frequency peak. The `ac` bench measures it against the gain at
50 MHz.

## RGC core layout

`rgc_input` and `fb_amp` are drawn by `layout/rgc_core.tcl` and every chain bench runs on
their extracted netlists (capacitance only). The other blocks stay schematic.

**TIA margin lost to the extraction.** With both blocks extracted, the TIA loop had 43.2
degrees at ss, 1.89 V, -40 C (50.4 on the schematic), against 45. Extra capacitance on the
schematic with the other parasitics left out showed where it came from: 300 fF on n2 cost
7 degrees, 365 fF on out 3.5 degrees and 150 fF on X 2.4 degrees, while 200 fF on n3 gave
1.8 degrees back. The first extraction had 486 fF on n2, most of it the junction of M2's
p-well to the deep n-well (0.12 fF/um2) and the bottom plate of CAC, and 365 fF on out,
mostly M4's n-well against the substrate. Three attempts, each run at ss, 1.89 V, -40 C
and for bandwidth at ss_hot:

| Attempt | n2, out (fF) | TIA margin (deg) | Bandwidth at ss_hot (MHz) |
|---|---|---|---|
| first extraction | 486, 365 | 43.2 | 387 |
| 1. CAC top plate on n2, M2's p-well and M4's n-well kept to their rows | 408, 330 | 44.4 | 386 |
| 2. RZ at 0.83, 1.2, 1.8, 2.6 um long (120 to 210 Ohm), CC 1.35 pF | 408, 330 | 44.4, 45.0, 44.5, 41.2 | 386, 392, 405, 429 |
| 3. RZ at 1.2 um with CC at 97 um (1.45 pF) or 104 um (1.55 pF) | 408, 330 | 48.2, 51.2 | 380, 369 |

The layout keeps attempt 1, RZ at 1.2 um (140 Ohm) and CC at 1.45 pF. The full run then
gave 48.2 degrees as the worst supply row and 54.5 degrees at the locked corners, 380 MHz
at ss_hot and 360 nA of noise at ff_hot. CAC's bottom plate now loads g3p, which only
follows n2 through 5 pF, so M3P's drive drops by about 4 %.

**M3 headroom at sf, 1.89 V.** The crossings run on the extracted core gave M3 49.6 mV
of VDS - VDSAT at 500 uA (58.7 mV on the schematic), against 50. The TIA output was the
same within 3 mV, so n3 sat lower: M4 as drawn, 200 fingers of 5 um simulated one by one,
needs about 9 mV more VSG than the schematic's one device of 1000 um. M4 is now 1120 um
(four rows of 56 fingers), which gives 57.3 mV there, 47.8 degrees of TIA margin at ss,
1.89 V, -40 C, 374 MHz at ss_hot and 362 nA at ff, 1.71 V, 125 C.

**Finger pitch.** The first layout script placed the drain and source straps at a pitch of
L + 0.33 um, which is the generator's pitch only for L = 0.15 um. LVS found the opens and
Magic's DRC the metal1 spacing at every longer device. The pitch is now L + 0.29 um, and
never below 0.48 um.

**Latch-up spacing.** Magic's rules want every diffusion within 15 um of a tap, so the
rows are broken by tap strips, and the MOS capacitor of the MP gate filter is drawn as 12
fingers of 20 um (the schematic says nf = 12, W and L unchanged).

**MIM units.** The kit's MIM generator stops at 30 um a side, so CB, CN and CAC are 3, 5
and 3 units with the same total area, written with m in the schematics. Magic also
extracts the top plate's metal4 over the bottom plate's metal3 (about 4 % of the MIM) on
top of the device, so these capacitors read slightly large.

**MB sweep on the extracted core.** ngspice writes its notes on stderr, and at the first
extracted run one of them landed inside an echoed operating-point line, so `mb_sweep`
stopped with "no op ms x212 cgso". It now reads the log that ngspice writes with `-o`.
Extracted fingers can also have drain and source the other way round, which gave a
negative VDS and swapped capacitances; such fingers are turned round before use.

## Model fit

**Model 5 % narrow at tt.** A two-pole TIA fitted to its -3 dB frequency and its magnitude
at half of it read 6 % low at 400 MHz, because the transistor TIA falls faster than two
poles above its peak (0.1 of its flat value at 1 GHz, where the two-pole fit gives 0.19). A real
pole beside the pair, with all three fitted by least squares in dB up to 1.5 times the
-3 dB frequency, brings the fitted TIA within 2 % of the transistors up to 700 MHz at
tt, ss_hot and ff_hot, and brought tt to 1.2 %.

**Model 2.8 % narrow at both ss corners.** The converter and the stages roll off more
gently than one pole below their -3 dB frequencies, so poles placed there read up to 3 %
low per block at 400 MHz. They now give the measured magnitude at 400 MHz, which leaves
2.5 % at ss_hot and less elsewhere. Measuring the middle stage between two stages, as in
the chain, was tried and dropped: at ss_cold and ss_hot its gain there rises by 2 to 3 %
between 200 and 400 MHz, which one pole cannot follow.

**LOS assert time of the model six times too long.** The first LOS part of the model
let its envelope decay towards zero, the envelope's level with no signal. The detector's
`filt` instead decays towards `vss` from an idle level about 0.5 V above it, so it falls
through the small step between its signal and idle levels on the steep start of its RC
decay, and the model asserted about six times later than the transistors. The envelope
now decays by its RC towards `-los_floor`, where `los_floor` is the idle level of `filt`
over its slope against the input (from two steady input differences on the detector
alone), so the model rests at zero with no signal and falls as `filt` does.

## Noise band and long eyes

**Input noise integrated to 316 MHz.** The noise bench and the MB sweep ran `.noise` at
20 points a decade from 1 kHz with a stop of 350 MHz. A decade sweep ends on its last
point below the stop, which was 316 MHz, so `in_rms_na` left out the top of the band and
read 5 % low (309.1 nA at tt against 325.7 nA to 350 MHz). This was found when the noise
density was plotted. Both sweeps now run at 68 points a decade to 350.1 MHz, whose last
point is 350.04 MHz. The worst figure of the locked corners rose from 362.3 nA to
377.9 nA (ff_hot at 1.71 V, `signoff sim signoff/oshtia.toml noise --corner ff_hot`),
still inside the 400 nA limit. The MB width sweep keeps its least at the chosen 20 um at tt.

**Equal times in a PRBS15 eye of the model.** One long eye (tt, PRBS15 at 500 uApp)
stopped with "time does not increase". Near a breakpoint ngspice took steps of a few fs,
which wrdata prints with eight digits as the same time. The model's eye decks now put
their output on the 50 ps step grid (`.options interp`) and print twelve digits, and
the eye reader stays strict about times that do not increase.

## Eye transient time

**Eye transient too slow for CI.** With the RGC core extracted, the chain holds about 770
device instances, and `eye` ran at a 10 ps step ceiling over 512 ns, 52,735 time points a
run. Ten such runs were 57 % of CI's CPU. Almost every step was set by the ceiling, not
by ngspice's own truncation-error control, and device evaluation took three quarters of
the time (matrix load 16.8 s of 23.6 s in a 100 ns trial). A 50 ps ceiling lets the
step control and the stimulus breakpoints (every 2 ns, 100 ps edges) set the steps, and
KLU takes about a sixth off the matrix work. The bench is otherwise as it was.

The decks that signoff wrote at 6661a36 were run by ngspice alone, one thread each, four
at a time with other simulations beside them, CPU time from `time`:

| Corner, ipp | Ceiling, solver | Time points | CPU (s) | errors | height (mV) | swing (mVpp) | DDJ (UI) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt, 10 uA | 10 ps, Sparse | 52,735 | 421 | 0 | 1794.143 | 961.421 | 0.0218 | 12.341 |
| tt, 10 uA | 50 ps, KLU | 11,777 | 88 | 0 | 1794.444 | 961.422 | 0.0218 | 12.341 |
| tt, 500 uA | 10 ps, Sparse | 52,735 | 449 | 0 | 1797.041 | 983.831 | 0.0719 | 12.842 |
| tt, 500 uA | 50 ps, KLU | 11,777 | 102 | 0 | 1797.355 | 983.338 | 0.0732 | 12.836 |
| ss_hot, 10 uA | 10 ps, Sparse | 52,735 | 447 | 0 | 2001.685 | 1135.785 | 0.0350 | 11.241 |
| ss_hot, 10 uA | 50 ps, KLU | 11,777 | 79 | 0 | 2001.993 | 1135.798 | 0.0352 | 11.242 |
| ss_hot, 500 uA | 10 ps, Sparse | 52,735 | 448 | 0 | 1954.919 | 1155.020 | 0.0831 | 11.733 |
| ss_hot, 500 uA | 50 ps, KLU | 11,777 | 95 | 0 | 1955.238 | 1153.103 | 0.0830 | 11.725 |

The same bits are decided (no error, same latency), height and swing stay within 0.17 %,
jitter within 0.0013 UI and power within 0.07 %. The same decks through `signoff sim`
at tt took 1 min 48 s of wall time for both amplitudes, against 7 min before. A 25 ps
ceiling (22,016 points, about 135 s) gave figures closer still, and a 100 ps ceiling
(about 7,000 points, 45 to 57 s) moved the ss_hot jitter by 0.004 UI and its swing by
0.8 %, too close to the bounds of 0.005 UI and 1 %, so 50 ps was kept.

## Loss-of-signal detector

`los_detector` senses the first stage's outputs c1p and c1n through a small nfet
preamp (gain about 4.4) and a full-wave max-detector of two weak-inversion followers
into filt (450 kOhm and 2 pF, about 1 us of decay, fast attack). A replica of the
preamp and detector gives fref from a DC fraction of the stage's swing, taken from a
resistor string fed from nbias. `los` picks the larger of two string levels while it
is high, so the deassert level sits above the assert level by the ratio of the two
levels. Figures below are from the schematic (the RGC core extracted in the chain
deck), at the corner named.

**Comparator trips lost in a DC sweep.** A DC sweep of the held filt read the same
trip, 0.963 V, up and down, with no hysteresis, and took 118 s at tt: each point fell
back to gmin stepping (242 times in a sweep), which forgets the latch's state. The
trips now come from slow transient ramps of the held filt.

**Trips that moved with the ramp.** With the first comparator (cross-coupled loads at
1.3 times the diodes), the up trip read 25.1, 18.6, 13.4 and 9.6 mV above fref for
ramps of 1, 2, 5 and 20 us at tt. Part of it was fref dragged by the comparator's
gate capacitance (fref has only its RC to hold it), so the trip is now read as filt
minus fref at the crossing; the rest is the comparator's lag near a loop gain of one.
With the final comparator the up trip reads 0.9915, 0.9849, 0.9814, 0.9793, 0.9779
and 0.9774 V for ramps of 1, 2, 4, 8, 32 and 128 us (tt), a lag that falls as about
the ramp's time to the power 0.8. The bench takes ramps of 5 and 20 us and
extrapolates with that power, within about 0.3 mV of the 128 us figure.

**Hysteresis from the comparator spread over the corners.** The first cut put the
hysteresis in the comparator (trips of about +-4.5 mV at ss_cold and +-8.8 mV at
ff_hot). In dB of input it read 0.87 dB at ss_cold (below the 1 dB row) and 6.7 dB at
ff_hot (above 6), 2.5 dB at tt: the weak-inversion comparator's hysteresis grows with
temperature while the detector's slope in mV per dB falls (less preamp gain, larger
nVt). The hysteresis now comes from the replica level, switched by `los` (two taps of
the string, 24 and 31.7 mV at tt), and the cross-coupled loads sit at 0.9 of the diodes,
which adds gain and no hysteresis of their own: 2.44 to 2.60 dB at the five corners.

**Mismatch of the first preamp.** Six of the first mismatch samples at tt (preamp pair
8/0.15 um, tails 5/1 um from nbias, followers 4/0.5 um) gave assert levels from 1.58
to 4.55 uApp, one below the 2 uApp row. An operating-point check of 16 seeds at tt
found the replica preamp's output at 145 mV with 32 mV of sigma (5.8 mV at its input
against a level of 34 mV) and fref minus the dark filt with 10 mV of sigma. The pairs
are now 8/0.5 um (input capacitance 10.7 to 18.0 fF a side at 250 MHz, tt), the tails
15/4 um, the string's sink 6/4 um and the followers 8/1 um: 14 mV of sigma at the
replica's output (3.2 mV at its input) and 7.6 mV for fref minus filt.

**Offset of the block bench with no offset loop.** With the larger pairs, one sample
in 30 at tt (sample 6) still failed the bench: the mean current at the lower trip was
positive at the lowest amplitude, 1.5 uApp, because the first stage's own offset,
with no offset loop in the block bench, put 60 to 85 mV of DC at the preamp outputs,
which the full-wave detector reads as signal. In the chain the offset loop nulls the
third stage's output, so the first stage's output keeps only the offsets after it.
An ideal integrator onto the first stage's inputs took that loop's place for a while
(sample 6 then read 5.17 and 3.53 uApp), but an ideal amplifier may not stand in for
one of our blocks. The block bench now starts at the TIA output: a source at the TIA
output's level, behind its output resistance (5 Ohm at tt), drives the real converter,
the three stages with 200 fF a side and the real offset loop, with the detectors on the
first stage, so only the TIA is left out. With this bench (`signoff sim
signoff/oshtia.toml los --corner tt --samples 30`), the 30 samples at tt give deassert
levels of 4.07 to 6.08 uApp (sigma 0.46) and assert levels of 2.55 to 5.09 uApp (sigma
0.61), and the five corners read within 0.07 uApp of the bench with the integrator.
The two levels of a sample come from two detectors (one held at its upper trip, one at
its lower), so a sample's hyst_db (-1.2 to 6.6 dB) is not one detector's hysteresis,
and the hysteresis row runs at the five corners without mismatch.

**Threshold spread over the corners.** The replica follows the resistor corner of the
stage's swing but not the chain's gain, which runs from 7.75 mV per uApp at c1 at
ff_hot to 26.3 at ss_cold (10.6 dB). The levels' centre runs from 3.1 uApp (ss_cold)
to 6.8 uApp (ff_hot), and the string is sized so that the worst margins are about
equal: deassert 7.86 uApp at ff_hot (2.1 dB below 10), assert 2.70 uApp at ss_cold
(2.6 dB above 2), in the bench that starts at the TIA output. With the first preamp and string the same spread left 0.2 dB at
ff_hot (deassert 9.78 uApp).

**Bench time.** The first bench (8 amplitudes, 10 ps step ceiling) took 143 s of CPU
at tt. At tt a ceiling of 20, 25, 30, 50 and 80 ps gave a deassert level of 5.4402,
5.4400, 5.4399, 5.4386 and 5.4354 uApp, so the bench runs at 50 ps with 7 amplitudes
(1.5 to 14 uApp). The chain deck under mismatch gives every device a model card of its
own (about 600 MB and over a minute of CPU each; 30 samples at once filled the
machine's 23 GB), while the samples move the converter's gain by about 1.5 % (2727 to
2801 V/A), so a mismatch sample takes the TIA's figures from the nominal chain and
keeps its mismatch in the converter, the stages, the offset loop and the detectors of
the block decks. With the converter and the offset loop in the block deck, one run at
tt takes 76 s of CPU through `signoff sim` (58 s before), on a machine with little else
running.

## CML driver

The figures below come from block benches of the driver behind a real `la_stage` (the
first cut) and from the `driver` bench (`tools/driver.tcl`, three real stages, the
converter's outputs taken from the chain), both on schematics at the corner named.

**Squelch switch in series with the tail.** The first squelch steered the tail at its
top: a 100 um switch from the sink to the pair's common node, on while `sq` is low, and
a second switch to padn. The switch dropped 70 to 80 mV, and the sink's VDS - VDSAT at
ss_hot with the inputs balanced fell to -103 mV. A pfet from padn to the common node now
squelches instead. While `sq` is high it lifts the common node to within 0.25 V of
padn, both pair devices are cut off whatever their gates do, and the whole tail flows
into padn. Nothing is in series with the pair or the sink.

**Squelch switches in the drains.** Pfet cut-off switches between the pads and the pair
raised the input capacitance to 228 to 231 fF through the larger Miller swing, against
200 fF. Dropped for the pfet on the common node.

**Squelch leak at ss_cold.** With a 120 um hold pfet, 0.47 mA still flowed through the
pair at ss_cold and the pads swung 18 mVppd with `sq` high, close to 20. The hold pfet
is now 200 um (8.1 to 9.3 mVppd at the five corners), with an always-off twin on padp so
that both pads see the same load.

**Sink out of saturation at ss_hot.** The pair's common node dips at every crossing of
the inputs, because the last stage's outputs cross at about 1.01 V at ss_hot, 0.14 V
below their balanced level (the resistor pulls up more slowly than the pair pulls down).
The `driver` bench gave the sink 12 mV of VDS - VDSAT balanced at the last stage's
middle level, and -79 mV at worst during the measured bits at 500 uApp, before the
supply pins (11 and -78 mV in the CI run at 099dfbe): the sink leaves
saturation for about 170 ps at each crossing. Putting the pair in its own p-well, tied
to the common node on deep n-well, saved about 40 mV of VGS. A 2 pF capacitor on the
common node brought the transient margin to about -5 mV but slowed the edges to 260 ps,
past the 250 ps row, so it was left out. The rows hold at ss_hot (396 mVppd, 196 ps,
0.006 UI), so this stays a printed figure. The fix is outside the driver: a higher
crossing level of the last stage, or a low-threshold pair, which would need the squelch
to cut it off again.

**Edges at ff_hot and 10 uApp.** The last stage swings only about 555 mVpp single-ended
there, so the pair switches slowly and the pads' slowest 20 to 80 % edge is 242 ps
against 250. This holds with the first stage driven by sharp edges, as in the `driver`
bench, and in the whole channel at ff_hot and 10 uApp, where the stages do not limit and
pass the converter's slow edges on, the slowest pad edge fails the 250 ps limit
(`signoff/pending`). A wider pair would switch sooner but the input capacitance at
ff_cold is already 190 fF against 200, so the pair stays at 112 um.

**Output resistance.** Before the supply pins, the four 202 Ohm back-terminations a side
gave 40.6 Ohm at ff_cold balanced and 59.8 Ohm at ss_hot switched, inside 40 to 60 Ohm
by the resistor spread alone, with no room to trim either end.

**Crossings.** `make crossings` runs the `driver` bench at the nine crossings too
(doc/crossings.md, at 8fe65ef). At ff, 1.71 V and 125 C the slowest edge at 10 uApp is
260.3 ps against 250, where the five locked corners meet it (242 ps at ff_hot): the last
stage swings least at ff and hot, and the lower supply takes more of it. A wider pair
would speed the edge but raise the input capacitance past 190 fF at ff_cold, so it stays
open in `signoff/pending`. A run of the crossings before the driver's terminations were
re-centred also missed the output resistance at ff, 1.71 V, 125 C with high R and C
(60.7 Ohm); with the 199 Ohm strips it reads 59.7 Ohm there. The resistor alone spreads
by a ratio of about 1.5 over these corners, the same as the 40 to 60 Ohm window, so the
output resistance has no margin left at either end.

**The bench's stages.** The plan's block bench names two limiting stages before the
driver. The driver sits behind the third stage in `oshtia_chan`, and at 10 uApp at
ff_hot two stages would give it a smaller swing than the channel does, so the bench
holds all three, with the offset loop as a load and the LOS detector on the first.

## Supply and ground pins

Every bench now feeds `vdd` and `vss` through a bond wire of 0.2 Ohm and 1 nH each, and
every block, the block benches' included, sits on the chip's `vss` node behind its wire.
The figures below are from `signoff sim` at tt on the schematic of the converter and the
stages and the extracted core, unless a corner is named; the CI run named in the README
gives every row at the five corners.

**Levels carried between decks.** The driver bench held the converter's reference and
the offset loop's levels at what the chain's operating point gave against the board's
ground, and applied them against the chip's `vss`, 1.4 mV higher. The converter then saw
a 7 mV offset at 10 uApp, and the pads' jitter rose from 0.0004 to 0.14 UI. Every level
that a bench measures in one deck and applies in another (driver, `los`, model fit) is now
taken against `vss`, and the jitter is back to 0.0006 UI.

**RGC loop gain above 0 dB near 10 GHz.** With both wires in place (either alone does not
do it) the RGC loop gain comes back to +1.6 dB between about 10 and 13.5 GHz, where the
chip's supply pair floats against the board. The margin bench took the phase at the last
falling crossing, -375 degrees, unwrapped, and printed -205 degrees. The phase never
passes -180 degrees (modulo 360) while the gain is above 0 dB there, so the loop is
stable. `benches/margin.ctl` now judges every falling crossing by the distance of its
phase from -180 degrees modulo 360, and prints -180 if the phase passes -180 degrees with
the gain at 0 dB or more anywhere, or if the sweep ends above 0 dB (`tests/margin.test`).
The RGC margin is 97.0 degrees at tt as before.

**Crosstalk through the shared pins.** The pair's coupling row (the pair bench, both TIAs
closed and loaded by their converters) moved from -67.7 dB at 350 MHz with only the
shared 0.2 Ohm to -36.6 dB at ff_cold with the wires, against at most -40 dB. Channel 1's
photocurrent leaves through the shared `vss` wire, and channel 2 sees the bounce through
its photodiode's 1 pF to the board and through its supply sensitivity. Without the `vss`
wire the figure is -49 dB, without the `vdd` wire -35 dB. Ideal decoupling between `vdd`
and `vss`, tried in copies of the bench at ff_cold:

| Decoupling | Coupling at 350 MHz (dB) |
|---|---|
| none | -36.6 |
| 100 pF | -29.7 (the 2 nH pin loop resonates with it at 356 MHz) |
| 1 nF | -48.4 |
| 200 pF behind 3 Ohm | -40.8 |
| 500 pF behind 1 Ohm | -48.0 |
| 200 pF behind 3 Ohm in each channel | -46.1 |

A review of the decoupling plan found that the kit's MOS model gives a gate capacitor
almost no series resistance (a 9.6 pF bank shows 0.05 Ohm at 300 MHz), so a long-channel
capacitor would not be damped in simulation, and that the resistance has to hold the
loop's Q near 1 with both channels on the pins. `decap` is therefore 200 pF of nfet gate
oxide in 4 um fingers behind 28 res_high_po strips in parallel, 4.6 Ohm at tt (3.9 at
ff_cold, 5.3 at ss_hot), one in each channel. The pair's row was also made stricter at the
same time, at the review's suggestion: the converters' differential outputs, as the
limiting stages see them, and the worst point from 1 to 500 MHz. On that measure the pair
gives -32.3 dB at tt without decoupling and -45.4 dB with it (-47.3 at ff_cold).

**Driver's output resistance with the supply's impedance.** The back-terminations return
through the chip's `vdd`, which at 250 MHz is no longer a short but the wires with the
decoupling and its 4.6 Ohm. Each pad read about 1 Ohm more, and the CI run at 1d3d2bb
failed `driver_rout` at ss_hot with 60.7 Ohm against 60. The terminations are now
199 Ohm strips (l = 2.22 um, was 2.28), 49.7 Ohm a side at tt, and the pads read 41.1
(ff_cold) to 59.7 Ohm (ss_hot); the swing at ff_cold is 326 mVppd.

**Model decks and the decoupling.** The same run failed the `model` bench at every corner:
its decks of the fitted Verilog-A model load no kit models, so `supply.inc`'s `decap` was
unknown there, and the planted neutralization fault could catch nothing. Those decks now
take `model/decap.inc`, the model's view of the cell (200 pF behind 4.6 Ohm).

**Settling after the supply ramp.** The wires alone moved it from 26.7 to 30.0 us at tt;
with `decap` it is 26.7 us again.

**What the pins did to each row.** Worst figures over the five corners in the CI run at
309bd92 (0.2 Ohm on `vdd`, `vss` on the bench's ground) and in the CI run at 099dfbe (both
wires, `decap`, the driver's 199 Ohm terminations). Rows not listed moved by less than
0.5 %.

| Row | 309bd92 | 099dfbe |
|---|---|---|
| Bandwidth (MHz) | 374.4, ss_hot (476.7 at tt) | 373.1, ss_hot (475.0 at tt) |
| Model bandwidth against the transistors (%) | 2.87, ff_cold | 3.26, ff_cold |
| Jitter at 10 uApp, tt (UI) | 0.022 | 0.024 |
| Least VDS - VDSAT (mV) | 67.3, ss_cold | 65.9, ss_cold |
| TIA loop margin at 1.89 V (deg) | 47.8, ss_cold | 48.2, ss_cold |
| Residual offset, 3 sigma of 30 samples (mV) | -11.9 to 9.7 | -11.8 to 12.0 |
| LOS deassert level, 30 samples (uApp) | 4.07 to 6.08 | 4.18 to 5.86 |
| LOS assert level, 30 samples (uApp) | 2.55 to 5.09 | 2.96 to 5.27 |
| Driver swing (mVppd) | 328.9, ff_cold | 325.9, ff_cold |
| Driver output resistance (Ohm) | 40.6 to 59.8 | 41.1 to 59.7 |
| Channel jitter at the pads, tt, 10 and 500 uApp (UI) | 0.041, 0.072 | 0.038, 0.069 |

The mismatch rows moved more than the others. The decoupling cell adds devices to the
netlist that the seeded samples draw over, and the LOS bench now takes its levels against
`vss`; which of the two moved them was not isolated. Every row is met in both runs.

**Not modelled.** Mutual inductance between the two wires, the pads' own capacitance on
the supply pins and substrate coupling between the channels (Magic extracts no substrate
network). A fast supply step was not run; the ramp bench ramps in 10 us.

## Supply rejection

The supply sensitivity is the `ac` bench's figure: the converter's differential output
per volt between the chip's `vdd` and `vss`, with the board's supply driven behind its
bond wire, over the transimpedance at 50 MHz, at its largest from 1 to 350 MHz. The
figures below come from `signoff sim` of `ac` with the RGC core extracted and the other
blocks as schematics, at the corner named.

**The paths.** Before any change the figure was 0.83, 0.93, 0.92 and 1.23 uA/mV at 1,
10, 100 and 350 MHz at tt (1.37 at most at ff_hot). The `ac` bench now prints the
supply's gain to X, the TIA output, the input and the converter's differential output.
Before the change:

| Supply gain (V/V) | 1 MHz | 10 MHz | 100 MHz | 250 MHz |
|---|---|---|---|---|
| X, tt | 0.573 | 0.586 | 0.589 | 0.808 |
| TIA output, tt | 0.549 | 0.560 | 0.553 | 0.423 |
| input, tt | 0.118 | 0.115 | 0.043 | 0.064 |
| converter output, tt | 2.31 | 2.59 | 2.55 | 1.93 |
| X, ff_hot | 0.582 | 0.600 | 0.598 | 0.814 |
| TIA output, ff_hot | 0.567 | 0.583 | 0.575 | 0.471 |
| input, ff_hot | 0.102 | 0.100 | 0.050 | 0.077 |
| converter output, ff_hot | 1.98 | 2.33 | 2.29 | 1.85 |

Each path was then broken alone in a throw-away copy of the tt run's netlist: the
devices named were moved to a copy of `vdd` that keeps its DC level and carries no AC
(an ideal buffer behind a 1 MOhm and 1 F filter), or the photodiode's 1 pF was returned
to the chip's `vss`, and the deck was run again with ngspice. Ideal parts appear only in
these copies.

| Path broken, devices | 1 MHz | 10 MHz | 100 MHz | 350 MHz | most |
|---|---|---|---|---|---|
| none | 0.83 | 0.93 | 0.92 | 1.23 | 1.23 |
| class-AB pull-up: `xm3p` with its master `xm3m` and `xm3q` (fb_amp) | 0.13 | 0.15 | 0.22 | 1.70 | 1.70 |
| compensation capacitor `xcc`, gate on `vdd` (fb_amp) | 0.83 | 0.93 | 0.89 | 0.39 | 0.94 |
| photodiode's 1 pF on the board's ground (bench) | 0.83 | 0.93 | 0.97 | 1.00 | 1.01 |
| pull-up `xr4` (fb_amp) | 0.83 | 0.93 | 0.90 | 0.97 | 0.97 |
| booster load `xrb` (rgc_input) | 0.83 | 0.93 | 0.89 | 1.26 | 1.26 |
| follower drain `xm2` (fb_amp) | 0.85 | 0.95 | 0.97 | 1.48 | 1.48 |
| X load `xmp` with its master and gate filter (rgc_input) | 1.05 | 1.12 | 1.13 | 1.35 | 1.35 |
| `xm3p` group, `xcc` and the photodiode together | 0.13 | 0.15 | 0.20 | 0.69 | 0.69 |
| all of fb_amp, and the photodiode | 0.11 | 0.13 | 0.16 | 0.51 | 0.51 |

The ranking is M3P first (flat, 0.8 to 0.9 uA/mV from 1 to 150 MHz), then `xcc` (rising
with frequency, 1.23 to 0.39 uA/mV at 350 MHz), then the photodiode's return (1.23 to
1.00 at 350 MHz). The others are smaller and of mixed sign: breaking MP or M2's drain
alone raises the figure, because their terms oppose the rest. The paths add in
quadrature near 350 MHz, so breaking M3P alone raises the figure there.

**Attempts.** The row is at most 0.25 uA/mV at the five corners (goal 0.1). Figures are
the most from 1 to 350 MHz in uA/mV.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before | 1.23 | | | | 1.37 |
| 1. `xcc` a MIM capacitor to `vss`, RB of M3P 550 kOhm, photodiode on `pdbias` (1 kOhm, 66 pF) | 0.94 | 0.81 | 0.83 | 1.11 | 1.09 |
| 2. and the converter's reference capacitor split, 0.55 of it to `vdd` | 0.90 | 0.71 | 0.78 | 0.91 | 1.02 |
| 3. and 250 Ohm in series with the `vdd` part, 4/7 of it | 0.18 | 0.10 | 0.19 | 0.23 | 0.26 |
| 4. a two-pole ladder in place of the 250 Ohm | 0.12 | 0.21 | 0.13 | 0.11 | 0.24 |
| as built: attempt 4 with RB at 110 kOhm and the photodiode filter at 500 Ohm and 100 pF | 0.120 | 0.212 | 0.131 | 0.132 | 0.236 |

The last row is the CI run that the README names, where the figure is largest at 350 MHz
at ff_hot, between the printed frequencies at ss_cold (0.158 at 100 MHz, 0.135 at
350 MHz) and at 1 MHz at ff_cold (0.13, the residual of M3P's high-pass, below). The goal
of 0.1 uA/mV is missed at every corner.
At the crossings (`doc/crossings.md`) the figure reaches 0.295 at ss, 1.89 V, -40 C, 0.268
at ff, 1.71 V, 125 C and 0.259 at ff, 1.89 V, -40 C with high R and C, which
`signoff/pending` lists: there the TIA's bandwidth (617 and 393 MHz) moves its roll-off
away from the ladder's, which follows only the resistor and capacitor corners.

Attempt 1 took the rising paths out, and M3P's flat term was left. Attempt 2 cancelled
it below 30 MHz (0.01 to 0.07 uA/mV at 1 and 10 MHz) but not above: the TIA output's
supply gain falls with two poles near 650 MHz (0.528 - 0.158j at 100 MHz and
0.133 - 0.379j at 356 MHz at tt), while the split couples flat. One pole in the `vdd`
part matched the phase but not the magnitude, and left 0.25 to 0.26 at ff_hot, 350 MHz,
whatever its value (230 to 270 Ohm). The ladder of attempt 4 (100 Ohm, 5 pF to `vss`,
50 Ohm to `vdd`) follows both poles.

Tried and dropped on the way:

- The same ladder of n+ diffusion (tc1 1.42e-3/K against 0.51e-3 for res_high_po), whose
  extra lag when hot tracks the slower TIA: 0.16 at most at the five corners and 0.23 at
  the crossings, against 0.24 and 0.30 with res_high_po. The specification's netlists use
  res_high_po as their one resistor, and the kit's diffusion model carries no contact
  resistance, so the ladder is res_high_po.
- M3K's gate coupled to `vdd` (550 kOhm and 5 pF) as a canceller of M3P's term: the
  TIA output's gain fell to 0.26 to 0.31 V/V, but the residual at 350 MHz rose to 0.29 to
  0.41 with the split re-tuned.
- A pfet in triode in the ladder, for a lag that follows the devices: 0.27 at best.
- A pfet MOS capacitor in accumulation for `xcc`, well on `vss`: it acted as a smaller
  capacitor than the old nfet one of the same area, and left the TIA 41 degrees at ss,
  1.89 V, -40 C.

**Compensation capacitor on `vss`.** A MIM of 27 um (1.46 pF) left 42.6 degrees at ss,
1.89 V, -40 C, and 30 um (1.8 pF) left 343 MHz at ss_hot. The MIM grows with the cap
corner, where the old nfet capacitor shrank with the oxide, so the two rows pull apart.
29 um (1.68 pF) with RZ at 200 Ohm (was 140) gave 47.7 degrees and 372 MHz there, close to
the old 48.2 degrees and 373 MHz.

**RB and the start-up row.** With RB at 550 kOhm the g3p corner sat near 60 kHz, but
g3p fell so far behind g3 during the 10 us supply ramp that the TIA output overshot, the
offset loop wound up against the saturated outputs, and the outputs settled in 46.2 us
at tt against 50. At 220 kOhm: 35.5 us at tt and 46.0 us at ff_hot. At 110 kOhm: 42.1 us
at ff_hot and 31.5 us at ss_hot, with 0.06 to 0.13 uA/mV left at 1 MHz (0.02 to 0.07 at
220 kOhm). RB is 110 kOhm, drawn as four rows of a serpentine.

**A high-pass in the split.** To keep RB at 55 kOhm, the `vdd` side of the ladder was
put behind 60 pF with a resistor to `vss`, a high-pass like M3P's own. It cut the
figure at 1 MHz to 0.05 to 0.12, but the 60 pF in series took the coupling at 350 MHz
down and left 0.25 at ff_hot. Dropped for its size and for the same figure.

**Photodiode filter wired wrong.** The first `pd_filter` had the MOS capacitor's gate on
`vss` and its drain on `pdbias`, so `pdbias` saw only a junction. The cathode moved with
the photocurrent through 1 kOhm and the bandwidth fell to 152 MHz at tt. Fixed by the
gate on `pdbias`.

**Photodiode bias.** The review of the change found that 1 kOhm left the photodiode 0.3
to 0.45 V of reverse bias at 500 uA, ss_cold and high R. `pd_filter` is now 500 Ohm and
100 pF: the `headroom` bench prints the least `pdbias - in` over 0 to 500 uA, 715 mV at
ss_cold, and the filter's own supply path is about 0.02 uA/mV above its 3.2 MHz corner.

**Start-up at the crossings.** With RB at 110 kOhm the outputs settle in 42.1 us at
ff_hot, and in 48.2 and 49.9 us at ff with high R and C at 1.71 and 1.89 V, 125 C
(`doc/crossings.md`), against 50 us. The split reference adds to it as well as RB: with
RB at 55 kOhm and the split in place ff_hot read 39.9 us, against 33.6 us before the
change. The row is met everywhere, with little room at hot and high R and C.

**Supply steps.** `make ripple` records steps of the board's supply in 1 ns at 300 ns,
inside the measured bits (`doc/supply_step.md`). A 10 mV step costs no bit at any corner
(at most 0.127 UI, ss_cold). A 50 mV step costs 3 bits at tt, 50 at ss_cold, 30 at
ff_cold and 4 at ff_hot, and none at ss_hot (0.46 UI). Its energy lies mostly below
1 MHz, where the residual of M3P's high-pass against the reference's RC is largest
(0.12 to 0.15 uA/mV at 100 kHz), so 50 mV moves the input by about as much as the
5 uA half swing of 10 uApp. A larger RB would lower that residual, but it fails the
start-up row (above). The first run of the step record also carried the ripple rows'
10 mVpp sine, because a bench runs every combination of its rows' parameters; the record
now holds those parameters (no sine) as well.

## Bench time

CI took 57 min 27 s of wall time on this machine with the supply rows added (`make
check` in the work tree just before 48a7c74, with the circuits of that commit and the
benches as they were before the cuts below, and a few runs of other trees beside it in
its first ten minutes). One `eye` run at tt takes 190 s of ngspice here, where the README's
earlier record gave 79 to 102 s, and the eight jobs of a full run share four cores' worth
of throughput, so a run here is about twice as long as on the machine of the earlier
records. The figures below are the sums over each bench's runs of the time from a run's
first file to its last, under the full load of that CI run:

| Bench | Runs | Sum of run times (s) |
|---|---|---|
| `los` (5 corners and 30 samples) | 35 | 6590 |
| `mb_sweep` | 5 | 3625 |
| `eye` | 10 | 2665 |
| `loops` (5 corners, both supply ends) | 15 | 1935 |
| `startup` | 5 | 1928 |
| `offset` (5 corners and 30 samples) | 35 | 1070 |
| `model` | 5 | 1033 |
| `headroom` (5 corners, both supply ends) | 15 | 969 |
| `driver` | 5 | 895 |
| `ripple` | 3 | 683 |
| `noise` (5 corners, both supply ends) | 15 | 522 |
| `chan` | 2 | 247 |
| `ac` | 5 | 171 |

What was cut, each checked against the figures it gave before:

- `mb_sweep` runs a coarse pass of six widths, a factor of about 4 apart, and then the
  grid's neighbours of the least until both are run: 8 to 10 runs where it had 17, with
  the same least and ratio at tt.
- The rows at both supply ends take the TIA margin from `tia_loop`, the TIA's Tian probe
  alone (`benches/tia_probe.ctl`, which `loops` sources too), in place of all three loops:
  47.545 degrees at ss, 1.89 V, -40 C either way.
- `startup` runs 150 us with KLU, where it ran 300 us without: 42.108 us at ff_hot either
  way, in 2 minutes where it took 6.5 under load.
- The `los` bench's stepped PRBS7 runs at a 100 ps step ceiling, where it had 50 ps: the
  levels move by less than 0.1 % at tt and ss_hot, and a run is a fifth shorter.
- KLU in the decks that solve the chain's operating point several times (`ac`, `offset`,
  `headroom`, and the chain decks of `los`, `driver` and `model`) and in `dual_ac`: the
  same figures at tt for `ac`, `offset`, `headroom`, `driver` and `dual_ac`, and the
  model's fitted parameters within 0.1 % (its operating point converges to a slightly
  different point within ngspice's tolerance). The chain deck of `los` takes 31 s where it
  took 50.

KLU gave nothing in `loops` (3 min 12 s against 3 min 10 s at tt) and in the `los` block
decks, so those stay with the default solver.
