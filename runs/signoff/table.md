| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| signed phase from I to Q at the mixer inputs, whole circuit | at least 80, at most 100 | 89.959 | deg | tt | 89.959 | 89.959 | met on the schematic |
| smallest differential peak amplitude of the four LO outputs at their mixer inputs | at least 250 | 320.64 | mV | ff | 320.64 | 407.96 | met on the schematic |
| smallest frequency decrease from one code to the next | at least 0 | 1.2815 | % | ff | 1.2815 | 1.3504 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 3.1056 | % | ss | 2.8902 | 3.1056 | missed on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8582 |  | ff | 1.8582 | 1.9139 | met on the schematic |
| frequency error from 500 MHz at the chosen code | at least -1.5, at most 1.5 | 0.5522 | % | ff | -0.229 | 0.5522 | met on the schematic |
| quadrature error at the trimmed code, no phase trim | at most 2 | 0.0615 | deg | ss | 0.0233 | 0.0615 | met on the schematic |
| quadrature error at the trimmed code over the fixed-seed mismatch run | at most 5 | 2.9734 | deg | tt sample 16 | 0.0474 | 2.9734 | met on the schematic |
| stretch: quadrature error under mismatch | at most 2 | 2.9734 | deg | tt sample 16 | 0.0474 | 2.9734 | missed on the schematic (stretch) |
| I to Q amplitude imbalance at the mixer inputs, magnitude | at most 0.5 | 0.00056286 | dB | ss | 2.3867e-05 | 0.00056286 | met on the schematic |
| enable edge to lock in the right phase order, positive kick | at most 150 | 6.2064 | ns | ff | 5.7443 | 6.2064 | met on the schematic |
| enable edge to lock in the right phase order, negative kick | at most 150 | 7.3601 | ns | ss | 6.6655 | 7.3601 | met on the schematic |
| frequency spread over the supply range at a fixed code | at most 2 | 0.82528 | % | ss | 0.36027 | 0.82528 | met on the schematic |
| stretch: frequency change from 0 to 70 C at a fixed code | at most 3 | 5.2578 | % | ss | 4.058 | 5.2578 | missed on the schematic (stretch) |
| supply power with buffers and reference current, locked | at most 7.5 | 4.1542 | mW | tt | 4.1542 | 4.1542 | met on the schematic |
| model against transistors, quadrature-mode frequency over the coupling sweep | at most 3 |  | % |  |  |  | not measured |
| runs of the two kick signs in which core I's first swing follows the kick | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| sigma of the signed I to Q phase at the trimmed code over the mismatch run | at most 1.2 | 1.3357 | deg | tt, sigma of 20 samples | 1.3357 | 1.3357 | missed on the schematic |
| vbn within 1 % of its final value after the enable edge, bias block under its tail load | at most 20 | 3.3615 | ns | ff | 3.1275 | 3.3615 | met on the schematic |
| largest gate-source voltage of an on trim switch | at most 1.9 | 1.6267 | V | ss vdd=1.9 | 1.6061 | 1.6267 | met on the schematic |
| smallest source-to-gate voltage of an off trim switch, negative means conduction | at least 0 | 0.8376 | V | tt vdd=1.7 | 0.8376 | 1.0343 | met on the schematic |
| highest inner plate voltage of the trim bank | at most 1.9 | 1.9096 | V | ss vdd=1.9 | 1.9078 | 1.9096 | missed on the schematic |
| lowest inner plate voltage, junctions to vss reverse-biased at or above 0 | at least 0 | 0.24111 | V | ss vdd=1.7 | 0.24111 | 0.29647 | met on the schematic |
| current into the vdd pin with en low and the reference off | at most 1 | 0.004218 | uA | ff | 0.00015111 | 0.004218 | met on the schematic |
