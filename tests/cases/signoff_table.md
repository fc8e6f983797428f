| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier phase margin as a follower during ramp reset | at least 60 | 63.14 | deg | fast | 63.14 | 69.49 | met on the schematic |
| Average power from VDDA and the 1.2 V rail while converting | at most 3 | 1.013 | mW | tt | 1.013 | 1.013 | met on the schematic |
| Coarse-to-fine ramp slope ratio, with mismatch | 1.98 to 2.02 | 1.9954 | | slow sample 3 | 1.9954 | 1.9985 | met on the schematic |
