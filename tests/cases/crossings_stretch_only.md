| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 50 MHz | at least 60 | 64.8 | dBohm | fast | 64.8 | 64.8 | met on the schematic |
| Bandwidth | at least 350 | 554 | MHz | fast | 554 | 554 | met on the schematic |
| Bandwidth, stretch | at least 600 | 554 | MHz | fast | 554 | 554 | missed on the schematic (stretch) |
| Margin | at least 50 | 64.2 | mV | fast | 64.2 | 64.2 | met on the schematic |
| Jitter | at most 0.2 | 0.047 | UI | fast ipp=0.0005 | 0.021 | 0.047 | met on the schematic |
