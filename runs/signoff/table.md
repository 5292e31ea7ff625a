| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| signed phase from I to Q at the mixer inputs, whole circuit | at least 80, at most 100 | 89.959 | deg | tt | 89.959 | 89.959 | met on the schematic |
| smallest differential peak amplitude of the four LO outputs at their mixer inputs | at least 250 | 320.56 | mV | ff | 320.56 | 407.94 | met on the schematic |
| smallest frequency decrease from one code to the next | at least 0 | 1.2782 | % | ff | 1.2782 | 1.3354 | met on the schematic |
| largest frequency step between adjacent codes | at most 3 | 3.0354 | % | ss | 2.8679 | 3.0354 | missed on the schematic |
| frequency at code 0 over frequency at code 31 | at least 1.85 | 1.8508 |  | ff | 1.8508 | 1.902 | met on the schematic |
| frequency error from 500 MHz at the chosen code | at least -1.5, at most 1.5 | 0.6544 | % | ff | -0.142 | 0.6544 | met on the schematic |
| quadrature error at the trimmed code, no phase trim | at most 2 | 0.0612 | deg | ss | 0.0234 | 0.0612 | met on the schematic |
| quadrature error at the trimmed code over the fixed-seed mismatch run | at most 5 | 1.8945 | deg | tt sample 12 | 0.2685 | 1.8945 | met on the schematic |
| stretch: quadrature error under mismatch | at most 2 | 1.8945 | deg | tt sample 12 | 0.2685 | 1.8945 | met on the schematic (stretch) |
| I to Q amplitude imbalance at the mixer inputs, magnitude | at most 0.5 | 0.00056511 | dB | ss | 1.1075e-05 | 0.00056511 | met on the schematic |
| enable edge to lock in the right phase order, positive kick | at most 150 | 28.601 | ns | ss | 6.4639 | 28.601 | met on the schematic |
| enable edge to lock in the right phase order, negative kick | at most 150 | 28.65 | ns | ss | 6.4639 | 28.65 | met on the schematic |
| frequency spread over the supply range at a fixed code | at most 2 | 0.75375 | % | ss | 0.34253 | 0.75375 | met on the schematic |
| stretch: frequency change from 0 to 70 C at a fixed code | at most 3 | 5.1955 | % | ss | 4.0721 | 5.1955 | missed on the schematic (stretch) |
| supply power with buffers and reference current, locked | at most 7.5 | 3.7874 | mW | tt | 3.7874 | 3.7874 | met on the schematic |
| model against transistors, quadrature-mode frequency over the coupling sweep | at most 3 |  | % |  |  |  | not measured |
| vbn within 1 % of its final value after the enable edge, bias block under its tail load | at most 20 | 3.3615 | ns | ff | 3.1275 | 3.3615 | met on the schematic |
| largest gate-source voltage of an on trim switch | at most 1.9 | 1.6249 | V | ss vdd=1.9 | 1.6127 | 1.6249 | met on the schematic |
| smallest source-to-gate voltage of an off trim switch, negative means conduction | at least 0 | 0.22495 | V | tt vdd=1.7 | 0.22495 | 0.43336 | met on the schematic |
| highest inner plate voltage of the trim bank | at most 1.9 | 1.3808 | V | ff vdd=1.9 | 1.3249 | 1.3808 | met on the schematic |
| lowest inner plate voltage, junctions to vss reverse-biased at or above 0 | at least 0 | 0.22529 | V | tt vdd=1.7 | 0.22529 | 0.28915 | met on the schematic |
