# Supply rejection

Written by `make psrr` on tree `b88a4c2`. Each table is signoff's spec table of one `signoff sim` run on the extracted blocks; Least and Greatest span the corners and, for a row with samples, the mismatch samples.

## aaf

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 20 mV on vdd at 10 kHz over the differential output it leaves | at least 0 | 118.71 | dB | typ | 118.71 | 118.71 | met (stretch) |
| 20 mV on vdd at 1 MHz over the differential output it leaves | at least 0 | 102.64 | dB | typ | 102.64 | 102.64 | met (stretch) |
| 20 mV on vdd at 10 kHz over the common-mode output it leaves | at least 0 | 54.345 | dB | typ | 54.345 | 54.345 | met (stretch) |
| 20 mV on vdd at 1 MHz over the common-mode output it leaves | at least 0 | 15.819 | dB | typ | 15.819 | 15.819 | met (stretch) |
| as psrr_dm_10k, three fixed-seed mismatch samples | at least 0 | 81.968 | dB | typ sample 1 | 81.968 | 92.763 | met (stretch) |
| as psrr_dm_1meg, three fixed-seed mismatch samples | at least 0 | 69.84 | dB | typ sample 2 | 69.84 | 76.733 | met (stretch) |
| as psrr_cm_10k, three fixed-seed mismatch samples | at least 0 | 53.518 | dB | typ sample 2 | 53.518 | 54.373 | met (stretch) |
| as psrr_cm_1meg, three fixed-seed mismatch samples | at least 0 | 15.759 | dB | typ sample 3 | 15.759 | 16.029 | met (stretch) |

## aaf4

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 20 mV on vdd at 10 kHz over the differential output it leaves | at least 0 | 115.28 | dB | typ | 115.28 | 115.28 | met (stretch) |
| 20 mV on vdd at 1 MHz over the differential output it leaves | at least 0 | 87.664 | dB | typ | 87.664 | 87.664 | met (stretch) |
| 20 mV on vdd at 10 kHz over the common-mode output it leaves | at least 0 | 51.903 | dB | typ | 51.903 | 51.903 | met (stretch) |
| 20 mV on vdd at 1 MHz over the common-mode output it leaves | at least 0 | 12.492 | dB | typ | 12.492 | 12.492 | met (stretch) |
| as psrr_dm_10k, three fixed-seed mismatch samples | at least 0 | 80.812 | dB | typ sample 1 | 80.812 | 97.148 | met (stretch) |
| as psrr_dm_1meg, three fixed-seed mismatch samples | at least 0 | 59.634 | dB | typ sample 3 | 59.634 | 80.23 | met (stretch) |
| as psrr_cm_10k, three fixed-seed mismatch samples | at least 0 | 51.835 | dB | typ sample 2 | 51.835 | 52.265 | met (stretch) |
| as psrr_cm_1meg, three fixed-seed mismatch samples | at least 0 | 12.654 | dB | typ sample 1 | 12.654 | 12.723 | met (stretch) |
