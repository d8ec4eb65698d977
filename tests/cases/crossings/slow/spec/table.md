| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 50 MHz | at least 60 | 67.1 | dBohm | slow | 67.1 | 67.1 | met on the schematic |
| Bandwidth | at least 350 | 702 | MHz | slow | 702 | 702 | met on the schematic |
| Bandwidth, stretch | at least 600 | 702 | MHz | slow | 702 | 702 | met on the schematic (stretch) |
| Margin | at least 50 | 64 | mV | slow | 64 | 64 | met on the schematic |
| Jitter | at most 0.2 | 0.069 | UI | slow ipp=0.0005 | 0.03 | 0.069 | met on the schematic |
