| Row | Corner | Value | Limit | Status |
|---|---|---|---|---|
| cancellation | tt | 31.2 | 24 | met |
| agreement | tt | 3.5 | 2 | unmet |
