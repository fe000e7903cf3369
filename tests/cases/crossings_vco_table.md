| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency over every band and the control-voltage window (schematic) | at most 400 | 402.31 | MHz | ss_low_rc | 402.31 | 402.31 | missed on the schematic |
| highest frequency over every band and the control-voltage window (schematic) | at least 407 | 461.05 | MHz | ss_low_rc | 461.05 | 461.05 | met on the schematic |
| smallest overlap of adjacent bands, as a share of the band step (schematic) | at least 25 | 118.4 | % | ss_low_rc | 118.4 | 118.4 | met on the schematic |
