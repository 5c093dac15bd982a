| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator: average trim step | at most 1.3 | 1.02 | mV | tt | 0.71 | 1.02 | met on the schematic |
| comparator and outlatch: \|clock\| to q | at most 5 | 5.6 | ns | ss_hot | 3.1 | 5.6 | missed on the schematic |
