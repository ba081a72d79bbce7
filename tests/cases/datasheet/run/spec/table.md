| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain error, \|a\| against b | at least -0.1, at most 0.1 | -0.09 | % | ss_1v71_m40 | -0.09 | 0.02 | met on the schematic |
| offset after trim | at most 1.5 | -1.4 | mV | ss_1v71_m40 sample 1 | -1.4 | 1.3 | met on the schematic |
| comparator cycles | at least 11 | 11 |  | tt_1v80_27 | 11 | 12 | met on the schematic |
| comparator cycles | at most 11 | 12 |  | ss_1v71_m40 | 11 | 12 | missed on the schematic |
| offset drift (reported) | no limit |  | mV |  |  |  | not measured (stretch) |
