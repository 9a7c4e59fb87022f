| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model against the transistors, worst transfer difference in % of 123.4 nA | at most 3 | 0.8745 | % | ss_cold | 0.8537 | 0.8745 | met on the schematic |
| Model: log conformance from 300 pA to 1 uA | at most 1.5 | 7.779 | dB | ff_hot temp=70 | 7.489 | 7.779 | missed on the schematic (stretch) |
| Worst \|Iout / (Ib4 Ix / Iref) - 1\| over Iref of 10, 13, 18 nA and Ix of 15, 50, 140 nA | at most 2 | 3.6138 | % | ff_hot | 2.8275 | 3.6138 | missed on the schematic |
