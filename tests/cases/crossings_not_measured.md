| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 50 MHz | at least 60 | 64.8 | dBohm | fast | 64.8 | 64.8 | met on the schematic |
| Bandwidth | at least 350 |  |  |  |  |  | not measured |
| Bandwidth, stretch | at least 600 |  |  |  |  |  | not measured |
| Margin | at least 50 | -6.991 | mV | fast | -6.991 | -6.991 | missed on the schematic |
| Jitter | at most 0.2 | 0.047 | UI | fast ipp=0.0005 | 0.021 | 0.047 | met on the schematic |
