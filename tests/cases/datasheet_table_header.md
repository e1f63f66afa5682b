| Row | Limit | Worst | Status |
|---|---|---|---|
| cold lock at 3.2 GHz | at most 512 | 168 | met |
