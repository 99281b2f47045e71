| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| a locked row | at least 2 | 3 | V | tt | 3 | 4 | met |
| a row of our own, with a | in its text | at most 1 | 0.5 | V | ss_hot | 0.2 | 0.5 | met |
