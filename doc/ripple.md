# Eye of the channel with supply ripple

Written by `make ripple` (tools/eye_record.tcl) at commit c739a15 on 2026-12-22, in 37 minutes. Do not edit.

A sine of 10 mVpp rides on the board's supply before its bond wire, and rises through its mean at 385 ns, the middle of the measured PRBS7 period.

The figures come from `benches/chan.sp` (bench `ripple`) through `signoff sim` at each corner: the whole `oshtia_chan` with the RGC core extracted from its layout and the other blocks as schematics, the supply and ground pins on their bond wires, a PRBS7 of 254 bits at 500 Mb/s and 10 uApp from the photodiode, the pads into the board's load. The last PRBS7 period is measured at the pads by `tools/eye.tcl -pads`, which fails the run if `los` is above half the supply anywhere in it. The rows at tt with a sine at 1, 10 and 100 MHz are in CI.

| Corner | Ripple (MHz) | Wrong bits | Jitter (UI) | Swing (mVppd) | Eye height (mVppd) |
|---|---|---|---|---|---|
| tt | 1 | 0 | 0.0499 | 347.0 | 342.2 |
| tt | 10 | 0 | 0.0826 | 347.0 | 341.7 |
| tt | 100 | 0 | 0.0745 | 346.9 | 342.0 |
| tt | 250 | 0 | 0.1326 | 346.8 | 341.3 |
| ss_cold | 1 | 0 | 0.0702 | 354.7 | 349.4 |
| ss_cold | 10 | 0 | 0.1148 | 354.6 | 349.1 |
| ss_cold | 100 | 0 | 0.1069 | 354.6 | 349.3 |
| ss_cold | 250 | 0 | 0.1296 | 354.7 | 349.3 |
| ss_hot | 1 | 0 | 0.0441 | 376.8 | 372.0 |
| ss_hot | 10 | 0 | 0.0942 | 376.9 | 372.0 |
| ss_hot | 100 | 0 | 0.0973 | 376.9 | 371.8 |
| ss_hot | 250 | 0 | 0.1097 | 377.0 | 371.9 |
| ff_cold | 1 | 0 | 0.0560 | 319.2 | 315.1 |
| ff_cold | 10 | 0 | 0.0704 | 319.1 | 314.7 |
| ff_cold | 100 | 0 | 0.0608 | 319.1 | 314.9 |
| ff_cold | 250 | 0 | 0.1370 | 319.0 | 314.4 |
| ff_hot | 1 | 0 | 0.0481 | 329.4 | 321.3 |
| ff_hot | 10 | 0 | 0.0754 | 329.8 | 321.9 |
| ff_hot | 100 | 0 | 0.0575 | 329.2 | 320.4 |
| ff_hot | 250 | 0 | 0.1309 | 326.3 | 311.1 |

## Failures

None.
