| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.335 | % | ss | 1.335 | 1.335 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 3.0676 | % | ss | 3.0676 | 3.0676 | missed on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.9109 |  | ss | 1.9109 | 1.9109 | met on the schematic |
