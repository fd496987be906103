| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted layout: errors | at most 0 | x | samples | x | x | x | met |
