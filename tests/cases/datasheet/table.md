| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output current against f*C*Vref with C at the same corner, worst of four outputs at 1.5 V | at least -3, at most 3 | -11.447 | % | ss_cold temp=125 | -11.447 | 0.88945 | missed on the schematic |
| mismatch mean plus and minus three sigma | at least -3, at most 3 |  | % |  |  |  | not measured |
| real-number model against the transistor-level output current | at least -1, at most 1 | 0.4 | % | ff_hot | -0.2 | 0.4 | met on the schematic |
| outputs still unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst hold slack at the fast corner with a 5% derate | at least 0 | 0.31 | ns | tt | 0.31 | 0.31 | met on the schematic |
| largest period-averaged excess over the final value after release, worst output | at most 20 | 10.222 | % | tt | 4.3897 | 10.222 | met on the schematic (stretch) |
| the model's prediction of the output current, from its block simulations | at least -3, at most 3 | 0.78325 | % | ff_hot | 0.63709 | 0.78325 | met on the schematic |
