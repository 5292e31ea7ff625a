| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3065 | % | tt | 1.3065 | 1.3065 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.8782 | % | tt | 2.8782 | 2.8782 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.873 |  | tt | 1.873 | 1.873 | met on the schematic |
