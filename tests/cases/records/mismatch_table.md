| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| untrimmed mismatch spread of VREF at 27 C in low-power mode, fixed seeds | at most 0.02 | 0.016667 | sigma/mean | tt mode=0.0 temp=27.0, sigma/mean of 3 samples | 0.016667 | 0.016667 | met on the schematic |
| settled VREF of the mismatch bench, nominal devices | at least 0.588, at most 0.612 | 0.6009 | V | tt mode=0.0 temp=27.0 | 0.6009 | 0.6009 | met on the schematic |
| settled VREF of every mismatch sample | at least 0.54, at most 0.66 | 0.61 | V | tt mode=0.0 temp=27.0 sample 3 | 0.59 | 0.61 | met on the schematic |
| settled VREF of every mismatch sample from the zero-current state | at least 0.54, at most 0.66 | 0.61 | V | tt mode=0.0 temp=27.0 sample 3 | 0.59 | 0.61 | met on the schematic |
