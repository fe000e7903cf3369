| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 32 MHz spur from the control-line ripple of the PFD and pump bench and the oscillator gain (schematic) | at most -40 |  | dBc |  |  |  | not measured |
| worst pump current over codes 4 to 31, up and down, against proportion from code 16, at vmid with the bias cell's reference (schematic) | at most 3 |  | % |  |  |  | not measured |
