| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quantizer_delay | at most 5 | 3.979 | ns | ff_1v70_85C | 3.979 | 3.979 | met on the schematic |
