| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of all bands | at most 4.68 | 4.5636 | GHz | ff | 4.2578 | 4.5636 | met on the schematic |
| integrated random jitter (model) | at most 1.5 |  | ps |  |  |  | not measured |
| closed-loop bandwidth (model) | at least 3, at most 6 | 3.6517 | MHz | ff | 3.6517 | 4.9436 | met on the schematic |
| I to Q phase error | at least -3, at most 3 | 3.5 | deg | ff sample 3 | -2.5 | 3.5 | missed on the schematic |
| failed checks of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| tap buffer output impedance | at most 250 | 210.2 | Ohm | ss | 36.086 | 210.2 | met on the schematic |
| settling run against the model | at most 20 | 7.9674 | % | ss | -0.0027297 | 7.9674 | met on the schematic |
