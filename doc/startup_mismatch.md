# Start-up under mismatch

Written by `make startup-mismatch` on tree `b88a4c2`. Each table is signoff's spec table of one `signoff sim` run on the extracted blocks; Least and Greatest span the corners and, for a row with samples, the mismatch samples.

## aaf

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from all nodes at 0 V: time after the supply ramp, or after the input common mode steps to 0.6 V, until the output common mode holds within 5 mV of 0.6 V and the differential output within 5 mV | at most 50 | 0.74759 | us | slow_cold | 0.74759 | 0.74759 | met |
| start-up as in the row startup, with fast devices at 1.08 V | at most 50 | 0.74759 | us | slow_cold vdd=1.08 | 0.74759 | 0.74759 | met |
| settling of the outputs after a supply ramp from 0 V, every one of ten mismatch samples | at most 50 |  | us |  |  |  | not measured |

## aaf4

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from all nodes at 0 V: time after the supply ramp, or after the input common mode steps to 0.6 V, until the output common mode holds within 5 mV of 0.6 V and the differential output within 5 mV | at most 50 | 0.81652 | us | slow_cold | 0.81652 | 0.81652 | met |
| settling of the outputs after a supply ramp from 0 V, every one of ten mismatch samples | at most 50 |  | us |  |  |  | not measured |
