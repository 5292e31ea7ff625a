| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quadrature error of the drawn quadrature core alone, extracted, at a fixed code | at most 2 | 0.72023 | deg | ss | 0.49566 | 0.72023 | met |
