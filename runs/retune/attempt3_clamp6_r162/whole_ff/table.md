| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.2791 | % | ff | 1.2791 | 1.2791 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.8763 | % | ff | 2.8763 | 2.8763 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8505 |  | ff | 1.8505 | 1.8505 | met on the schematic |
