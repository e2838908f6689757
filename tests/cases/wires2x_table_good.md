| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least closed-loop bandwidth over bands | at least 10 | 18.392 | MHz | tt | 18.392 | 18.392 | met |
| Greatest closed-loop peaking over bands | at most 2 | 9.1679 | dB | tt | 9.1679 | 9.1679 | missed |
