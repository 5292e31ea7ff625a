| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3189 | % | ss temp=85.0 | 1.3189 | 1.3189 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.9179 | % | ss temp=85.0 | 2.9179 | 2.9179 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8803 |  | ss temp=85.0 | 1.8803 | 1.8803 | met on the schematic |
