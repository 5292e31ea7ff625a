| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| signed phase from I to Q at the mixer inputs, whole circuit | at least 80, at most 100 | 89.446 | deg | tt | 89.446 | 89.446 | met on the schematic |
| smallest differential peak amplitude of the four LO outputs at their mixer inputs | at least 250 | 281.41 | mV | ff | 281.41 | 405.38 | met on the schematic |
| smallest frequency decrease from one code to the next | at least 0 | 1.2442 | % | ff | 1.2442 | 1.4164 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 3.2756 | % | ss | 2.6219 | 3.2756 | missed on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.7727 |  | ff | 1.7727 | 1.9569 | missed on the schematic |
| frequency error from 500 MHz at the chosen code | at least -1.5, at most 1.5 | -1.1006 | % | ss | -1.1006 | 0.3596 | met on the schematic |
| quadrature error at the trimmed code, no phase trim | at most 2 | 0.5984 | deg | ff | 0.4974 | 0.5984 | met on the schematic |
| quadrature error at the trimmed code over the fixed-seed mismatch run | at most 5 | 1.8301 | deg | tt sample 14 | 0.0867 | 1.8301 | met on the schematic |
| stretch: quadrature error under mismatch | at most 2 | 1.8301 | deg | tt sample 14 | 0.0867 | 1.8301 | met on the schematic (stretch) |
| I to Q amplitude imbalance at the mixer inputs, magnitude | at most 0.5 | 0.0039584 | dB | ff | 0.0006337 | 0.0039584 | met on the schematic |
| enable edge to lock in the right phase order, positive kick | at most 150 | 15.316 | ns | ff | 11.666 | 15.316 | met on the schematic |
| enable edge to lock in the right phase order, negative kick | at most 150 | 16.048 | ns | ff | 10.326 | 16.048 | met on the schematic |
| frequency spread over the supply range at a fixed code | at most 2 | 0.85763 | % | ss | 0.24871 | 0.85763 | met on the schematic |
| stretch: frequency change from 0 to 70 C at a fixed code | at most 3 | 5.6882 | % | ss | 5.1299 | 5.6882 | missed on the schematic (stretch) |
| supply power with buffers and reference current, locked | at most 7.5 | 4.1456 | mW | tt | 4.1456 | 4.1456 | met on the schematic |
| model against transistors, quadrature-mode frequency over the coupling sweep | at most 3 | 15.848 | % | ff | 10.485 | 15.848 | missed on the schematic |
| runs of the two kick signs in which core I's first swing follows the kick | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| largest error from 90 deg between neighbouring LO outputs, whole circuit | at most 2 | 0.63421 | deg | ss | 0.44647 | 0.63421 | met on the schematic |
| sigma of the signed I to Q phase at the trimmed code over the mismatch run | at most 1.2 | 0.48755 | deg | tt, sigma of 20 samples | 0.48755 | 0.48755 | met on the schematic |
| vbn within 1 % of its final value after the enable edge, bias block under its tail load | at most 20 | 6.543 | ns | ff | 5.9481 | 6.543 | met on the schematic |
| largest gate-source voltage of an on trim switch | at most 1.9 | 1.6191 | V | ss vdd=1.9 | 1.603 | 1.6191 | met on the schematic |
| smallest source-to-gate voltage of an off trim switch, negative means conduction | at least 0 | 0.41813 | V | ss vdd=1.7 | 0.41813 | 0.81198 | met on the schematic |
| highest inner plate voltage of the trim bank | at most 1.9 | 1.5122 | V | ff vdd=1.9 | 1.4841 | 1.5122 | met on the schematic |
| lowest inner plate voltage, junctions to vss reverse-biased at or above 0 | at least 0 | 0.21738 | V | tt vdd=1.7 | 0.21738 | 0.3 | met on the schematic |
| highest voltage of any node inside the trim bank | at most 1.9 | 1.8947 | V | ff vdd=1.9 | 1.8946 | 1.8947 | met on the schematic |
| current into the vdd pin with en low and the reference off | at most 1 | 0.13889 | uA | ff | 0.00051042 | 0.13889 | met on the schematic |
