| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slope of the bias | at most 15 | 48.657 | % | slow_cold | 48.657 | 48.657 | missed on the schematic |
