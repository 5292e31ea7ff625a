| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.2782 | % | ff | 1.2782 | 1.2782 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.8679 | % | ff | 2.8679 | 2.8679 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8508 |  | ff | 1.8508 | 1.8508 | met on the schematic |
