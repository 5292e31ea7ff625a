| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3345 | % | ss | 1.3345 | 1.3345 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 3.0541 | % | ss | 3.0541 | 3.0541 | missed on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.9069 |  | ss | 1.9069 | 1.9069 | met on the schematic |
