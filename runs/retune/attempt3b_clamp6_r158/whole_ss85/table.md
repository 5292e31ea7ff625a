| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.3122 | % | ss temp=85.0 | 1.3122 | 1.3122 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.9015 | % | ss temp=85.0 | 2.9015 | 2.9015 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8759 |  | ss temp=85.0 | 1.8759 | 1.8759 | met on the schematic |
