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

**MB sweep is flat.** With the booster slow on purpose, MB contributes about 22 nA, so
the input noise moves by under 0.5 % from 5 to 160 um. The booster noise of the
reference paper's equation (section 3.1, equation 2) assumes a booster at full bandwidth
and predicts 99 to 136 nA. MB is 20 um, which lies on the flat part, and a wider MB
lowers the input node and eats MS headroom (83 mV at 160 um, ff_hot).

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
