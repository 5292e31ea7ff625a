| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quadrature error of the drawn quadrature core alone, extracted, at a fixed code | at most 2 | 0.88507 | deg | tt | 0.81229 | 0.88507 | met |
