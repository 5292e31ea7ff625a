| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quadrature error of the drawn quadrature core alone, extracted, at a fixed code | at most 2 | 0.63326 | deg | ss | 0.44643 | 0.63326 | met |
