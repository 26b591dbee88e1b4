| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output reflection, 1 MHz to 2 GHz | at most -10 | -19.006 | dB | fast_hot_low | -19.006 | -19.006 | met on the schematic |
