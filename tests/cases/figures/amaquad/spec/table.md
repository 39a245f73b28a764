| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| made-up row text that no row has | at least 1 | 1 |  | tt | 1 | 1 | met |
