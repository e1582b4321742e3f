| Row | Limit |
|---|---|
| a | b |
