| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3084 | % | ff temp=-40.0 | 1.3084 | 1.3084 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.9623 | % | ff temp=-40.0 | 2.9623 | 2.9623 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8924 |  | ff temp=-40.0 | 1.8924 | 1.8924 | met on the schematic |
