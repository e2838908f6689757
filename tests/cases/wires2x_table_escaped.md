| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Greatest fitted \|mean\| + 3 sigma of the four spacing errors | at most 2.5 | 2.3538 | deg | ff wire_scale=2.0 | 2.3538 | 2.3538 | met |
