# Eye of the channel after a supply step

Written by `make ripple` (tools/eye_record.tcl) at commit 9bda9a5 with uncommitted changes on 2026-12-22, in 11 minutes. Do not edit.

The board's supply steps up before its bond wire at 300 ns, in 1 ns, inside the measured PRBS7 period (258 to 512 ns).

The figures come from `benches/chan.sp` (bench `ripple`) through `signoff sim` at each corner: the whole `oshtia_chan` with the RGC core extracted from its layout and the other blocks as schematics, the supply and ground pins on their bond wires, a PRBS7 of 254 bits at 500 Mb/s and 10 uApp from the photodiode, the pads into the board's load. The last PRBS7 period is measured at the pads by `tools/eye.tcl -pads`, which fails the run if `los` is above half the supply anywhere in it. The rows at tt with a sine at 1, 10 and 100 MHz are in CI.

| Corner | Step (mV) | Wrong bits | Jitter (UI) | Swing (mVppd) | Eye height (mVppd) |
|---|---|---|---|---|---|
| tt | 10 | 0 | 0.0975 | 347.5 | 342.4 |
| tt | 50 | 3 | 0.7055 | 317.5 | 76.3 |
| ss_cold | 10 | 0 | 0.1270 | 355.4 | 349.7 |
| ss_cold | 50 | 50 | 0.8519 | 74.1 | -231.6 |
| ss_hot | 10 | 0 | 0.0807 | 377.5 | 372.2 |
| ss_hot | 50 | 0 | 0.4576 | 379.5 | 367.8 |
| ff_cold | 10 | 0 | 0.1088 | 319.5 | 315.2 |
| ff_cold | 50 | 30 | 0.9644 | 170.4 | -3.0 |
| ff_hot | 10 | 0 | 0.1115 | 328.8 | 320.0 |
| ff_hot | 50 | 4 | 0.9619 | 276.6 | 122.6 |

## Failures

None.
