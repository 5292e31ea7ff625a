| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3107 | % | ff temp=-40.0 | 1.3107 | 1.3107 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.9786 | % | ff temp=-40.0 | 2.9786 | 2.9786 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8972 |  | ff temp=-40.0 | 1.8972 | 1.8972 | met on the schematic |
