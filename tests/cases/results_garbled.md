| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model against the transistors, worst transfer difference in % of 123.4 nA | at most 3 | 0.8745 |
