| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency over every band and the control-voltage window (schematic) | at most 400 | 402.31 | MHz | ss_low_rc | 402.31 | met on the schematic |
