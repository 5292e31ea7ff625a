| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3392 | % | ss | 1.3392 | 1.3392 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 3.074 | % | ss | 3.074 | 3.074 | missed on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.9123 |  | ss | 1.9123 | 1.9123 | met on the schematic |
