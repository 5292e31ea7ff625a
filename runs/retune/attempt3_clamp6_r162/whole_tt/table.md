| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3089 | % | tt | 1.3089 | 1.3089 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.886 | % | tt | 2.886 | 2.886 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8762 |  | tt | 1.8762 | 1.8762 | met on the schematic |
