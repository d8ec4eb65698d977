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
