| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least closed-loop bandwidth over bands | at least 10 | 18.392 | MHz | tt | met |
