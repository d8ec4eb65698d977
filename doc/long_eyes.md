# Long eyes and sensitivity of the model

Written by `make long-eyes` (model/long_eyes.tcl) at commit 91338f1 on 2026-12-21, in 22 minutes. Do not edit.

At each locked corner the model bench fits the Verilog-A model from the block benches, with the RGC core extracted from its layout, and the noise bench gives the input-referred noise of the transistors (1 kHz to 350 MHz, RGC core extracted). The model then runs long PRBS eyes through the photodiode of the board (1 pF, 100 ps edges, 500 Mb/s) into 200 fF per output. The noise is a `.noise` estimate of the transistors, and every transient here is noiseless.

## Sensitivity

The sensitivity is the photocurrent swing at which the eye opening, referred to the input, equals 2 Q times the noise, with Q = 7.03 for a bit error ratio of 1e-12. The opening comes from a PRBS15 eye of the model at 0.1 uApp, where every stage is linear, divided by the swing without ISI (the input swing times the transimpedance at 50 MHz of the same run). The limiting stages would hide the ISI at 10 uApp.

| Corner | Model bandwidth, in to outputs (MHz) | Transistors, the same (MHz) | Input noise (nA rms) | Transimpedance at 50 MHz (kOhm) | Linear eye opening | Sensitivity (uApp) |
|---|---|---|---|---|---|---|
| tt | 408.5 | 404 | 325.8 | 346.8 | 0.736 | 6.23 |
| ss_cold | 379.1 | 383.3 | 279.2 | 976.0 | 0.729 | 5.39 |
| ss_hot | 332.4 | 336.7 | 360.6 | 692.5 | 0.710 | 7.14 |
| ff_cold | 490.7 | 477 | 304.4 | 315.5 | 0.697 | 6.14 |
| ff_hot | 360.2 | 350.4 | 376.3 | 107.2 | 0.730 | 7.25 |

The worst sensitivity is at ff_hot, so the long eyes run there and at tt.

## Long eyes

PRBS7 runs over 64 periods after a lead of two, and PRBS15 over one whole period after a lead of 500 bits. Every bit after the lead is measured at the eye centre. Swing is the smaller peak-to-peak swing of outp and outn, single-ended.

| Corner | Pattern | Input (uApp) | Bits measured | Bits wrong | Eye height (mV) | Swing (mVpp) | Data-dependent jitter (UI) |
|---|---|---|---|---|---|---|---|
| ff_hot | prbs7 | 10 | 8128 | 0 | 908.8 | 533.9 | 0.031 |
| ff_hot | prbs7 | 500 | 8128 | 0 | 1769.0 | 890.3 | 0.026 |
| ff_hot | prbs15 | 10 | 32767 | 0 | 731.7 | 598.6 | 0.169 |
| ff_hot | prbs15 | 500 | 32767 | 0 | 1761.4 | 890.4 | 0.145 |
| tt | prbs7 | 10 | 8128 | 0 | 1808.0 | 937.3 | 0.027 |
| tt | prbs7 | 500 | 8128 | 0 | 1926.1 | 977.8 | 0.021 |
| tt | prbs15 | 10 | 32767 | 0 | 1675.0 | 954.6 | 0.139 |
| tt | prbs15 | 500 | 32767 | 0 | 1914.0 | 977.8 | 0.122 |

## Failures

None.
