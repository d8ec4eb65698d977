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
