| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3143 | % | ss temp=85.0 | 1.3143 | 1.3143 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.9089 | % | ss temp=85.0 | 2.9089 | 2.9089 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8787 |  | ss temp=85.0 | 1.8787 | 1.8787 | met on the schematic |
