| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| divider periods whose clock count differs from 2P + S, at 434 and 460 MHz (schematic) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| highest tested clock with every divider period counted right, at both ends of the temperature range (schematic) | at least 460 | 470 | MHz | ss_cold temp=85 | 470 | 490 | met on the schematic |
