| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| Gain at 50 MHz | at least 60 | 64.8 | dBohm | fast |
