| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.2727 | % | ff | 1.2727 | 1.2727 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.8615 | % | ff | 2.8615 | 2.8615 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8447 |  | ff | 1.8447 | 1.8447 | missed on the schematic |
