| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake pin to the first correct search, with the sequencer | at most 80 | 69.3 | ns | ss_cold | 68.2 | 69.3 | met on the schematic |
