| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.2758 | % | ff | 1.2758 | 1.2758 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.8638 | % | ff | 2.8638 | 2.8638 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8479 |  | ff | 1.8479 | 1.8479 | missed on the schematic |
