| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settled supply current in low-power mode, taken from a transient | at most 8 | 6.7 | uA | tt mode=0 vdd=1.98 | 6.5 | 6.7 | met on the schematic |
| settled supply current in fast mode, taken from a transient | at most 40 | 11.4 | uA | tt mode=1 vdd=1.98 | 11 | 11.4 | met on the schematic |
| settled VREF while the supply current is measured | at least 0.588, at most 0.612 | 0.6036 | V | tt mode=0 vdd=1.98 | 0.6 | 0.6036 | met on the schematic |
