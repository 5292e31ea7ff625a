| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest frequency decrease from one code to the next | at least 0 | 1.2748 | % | ff | 1.2748 | 1.2748 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 2.8618 | % | ff | 2.8618 | 2.8618 | met on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8462 |  | ff | 1.8462 | 1.8462 | missed on the schematic |
