| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 50 MHz | at least 60 | 64.8 | dBohm | fast | 64.8 | 64.8 | met on the schematic |
Bandwidth at least 350 554 MHz met
