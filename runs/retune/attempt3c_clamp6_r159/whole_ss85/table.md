| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3143 | % | ss temp=85.0 | 1.3143 | 1.3143 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.9055 | % | ss temp=85.0 | 2.9055 | 2.9055 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8765 |  | ss temp=85.0 | 1.8765 | 1.8765 | met on the schematic |
