| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slope of the bias | at most 15 | 48.657 | % |
