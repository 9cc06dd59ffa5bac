| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at every corner, mid trim code | at least 0.95, at most 1.25 | 1.0375 | V | ff_hot | 1.0375 | 1.0459 | met on the schematic |
| Largest model error of VREF over -40 to 125 C | at most 1 |  | mV |  |  |  | not measured |
| Output noise density at 1 kHz, from .noise | at most 200 | 210 | nV/rtHz | ff_hot | 150 | 210 | missed on the schematic (stretch) |
| On-resistance of a closed trim switch at ss, 2.7 V, 125 C | at most 100 | 84.9 | ohm | ss_cold temp=125 | 84.9 | 84.9 | met on the schematic |
