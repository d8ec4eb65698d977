# LOS times of the model

Written by `make los-times` (model/los_times.tcl) at commit 9699329 on 2026-12-21, in 8 minutes. Do not edit.

Every figure here comes from the model. At each corner the model bench fits the Verilog-A model, its LOS part included, from the block benches (RGC core extracted, the LOS detector and the limiting stages as schematics). The fitted model is then driven through the board's photodiode by a PWL PRBS7 (500 Mb/s, 100 ps edges) that is dark at first, 10 uApp from 10 to 60 us, dark again, 500 uApp from 110 to 150 us and dark to 200 us. A time is taken from the change of light to the crossing of `los` through half the supply. The project's limit is 100 us for both (goal 10 us).

## Fitted LOS parameters

The transistor detector's levels come from the `los` bench procedures at the corner. The model's comparator levels are the envelope of stage 1 (differential) that a PRBS7 at each of those levels gives in the model itself.

| Corner | Deassert (uApp) | Assert (uApp) | `los_deassert` (mV) | `los_assert` (mV) | `los_attack` (ns) | `los_decay` (us) | `los_floor` (mV) |
|---|---|---|---|---|---|---|---|
| tt | 5.30 | 3.99 | 32.50 | 23.97 | 43.9 | 0.952 | 522.3 |
| ss_cold | 3.58 | 2.70 | 38.34 | 28.25 | 54.1 | 1.112 | 314.1 |
| ss_hot | 3.78 | 2.81 | 34.50 | 25.06 | 76.3 | 1.250 | 574.9 |
| ff_cold | 5.49 | 4.11 | 29.14 | 21.33 | 26.6 | 0.742 | 537.4 |
| ff_hot | 7.86 | 5.93 | 25.59 | 18.98 | 40.2 | 0.869 | 1000.7 |

## Times

| Corner | Deassert at 10 uApp (us) | Assert after it (us) | Deassert at 500 uApp (us) | Assert after it (us) | Status | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.009 | 0.349 | 0.016 | 1.532 | met | 33 |
| ss_cold | 0.008 | 0.546 | 0.015 | 2.051 | met | 33 |
| ss_hot | 0.009 | 0.602 | 0.016 | 2.094 | met | 34 |
| ff_cold | 0.008 | 0.250 | 0.015 | 1.135 | met | 35 |
| ff_hot | 0.027 | 0.211 | 0.016 | 1.201 | met | 32 |

## Failures

None.
