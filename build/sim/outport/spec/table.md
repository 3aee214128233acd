| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst differential S22 up to 12 GHz at codes 0, 31 and 63 | at most -10 |  | dB |  |  |  | not measured |
| -3 dB frequency of the transimpedance from the first cell's tap to the load, every cell's transistors on the line, code 31 | at least 24 |  | GHz |  |  |  | not measured |
