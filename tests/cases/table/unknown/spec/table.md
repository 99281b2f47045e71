| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| a row that no configuration holds | at least 2 | 3 | V | tt | 3 | 4 | met |
