# Block benches at the crossings

Written by `make crossings4`, which ran `signoff sim benches/aids4.toml BENCH --corner CROSSING` for cutoff, stability at every crossing below, 4 runs at a time, on tree `b88a4c2`, in 150 s.

## 1. Crossings

The crossings pair process, passives, supply and temperature as follows.

| Crossing | Process | Supply (V) | Temperature (C) | rppd | cap_cmim |
|---|---|---:|---:|---|---|
| slow_highrc_hot | ss | 1.08 | 85 | wcs | wcs |
| typ_lowrc_hot_high | tt | 1.32 | 85 | bcs | bcs |

## 2. Figures

Every figure that the benches printed is given at each crossing, as a range where a bench printed it more than once. A figure outside the limit of its row in signoff/aaf4.toml is marked (miss), whatever corners the row names, and a run that failed or left a figure out shows FAILED. A row with its own supply or load (at) makes signoff run the bench again with that setting, and those figures are listed under the bench with the setting.

| Bench | Figure | Limit | slow_highrc_hot | typ_lowrc_hot_high |
|---|---|---|---:|---:|
| cutoff | fc_search |  | 2.056e+05..2.514e+05 | 2.491e+05..3.0906e+05 |
| cutoff | code |  | 0 | 7 |
| cutoff | gain_db | -0.3 to 0.3 dB | 0.0399 | 0.0048 |
| cutoff | peak_db | at most 0.3 dB | 0.1844 | 0.094 |
| cutoff | shape_db | -0.3 to 0.3 dB | -0.5073 (miss) | 0.1718 |
| cutoff | shape_at_fc |  | 1.596 | 0.725 |
| cutoff | atten_1mhz_db |  | 48.21 | 47.92 |
| cutoff | atten_2mhz_db | at least 65 dB | 71.12 | 70.54 |
| cutoff | fc_khz | 235 to 265 kHz | 250.26 | 247.82 |
| stability | fc_search |  | 2.056e+05..2.514e+05 | 2.491e+05..3.0906e+05 |
| stability | code |  | 0 | 7 |
| stability | pm_dm1_deg | at least 55 deg | 77.52 | 69.2 |
| stability | ugf_dm1_mhz |  | 6.4519 | 8.0348 |
| stability | gm_dm1_db | at least 10 dB | 19.37 | 18.38 |
| stability | gm_dm1_at_mhz |  | 58.768 | 48.115 |
| stability | pm_dm2_deg | at least 55 deg | 75.27 | 67.17 |
| stability | ugf_dm2_mhz |  | 6.4731 | 8.0497 |
| stability | gm_dm2_db | at least 10 dB | 19.39 | 18.48 |
| stability | gm_dm2_at_mhz |  | 59.212 | 48.464 |
| stability | pm_dm3_deg | at least 55 deg | 75.86 | 67.86 |
| stability | ugf_dm3_mhz |  | 6.4392 | 7.9941 |
| stability | gm_dm3_db | at least 10 dB | 19.37 | 18.52 |
| stability | gm_dm3_at_mhz |  | 59.415 | 48.883 |
| stability | pm_dm4_deg | at least 55 deg | 66.1 | 57.3 |
| stability | ugf_dm4_mhz |  | 6.2545 | 7.6482 |
| stability | gm_dm4_db | at least 10 dB | 21.63 | 18.82 |
| stability | gm_dm4_at_mhz |  | 46.458 | 35.653 |
| stability | pm_cm1_deg | at least 45 deg | 64.48 | 56.76 |
| stability | ugf_cm1_mhz |  | 3.0061 | 3.6874 |
| stability | gm_cm1_db | at least 10 dB | 24.84 | 19.67 |
| stability | gm_cm1_at_mhz |  | 22.67 | 17.532 |
| stability | pm_cm2_deg | at least 45 deg | 64.33 | 56.38 |
| stability | ugf_cm2_mhz |  | 3.024 | 3.7177 |
| stability | gm_cm2_db | at least 10 dB | 24.93 | 19.61 |
| stability | gm_cm2_at_mhz |  | 22.69 | 17.408 |
| stability | pm_cm3_deg | at least 45 deg | 64.38 | 56.57 |
| stability | ugf_cm3_mhz |  | 2.9964 | 3.6806 |
| stability | gm_cm3_db | at least 10 dB | 25.18 | 19.87 |
| stability | gm_cm3_at_mhz |  | 22.972 | 17.581 |
| stability | pm_cm4_deg | at least 45 deg | 59.18 | 50.2 |
| stability | ugf_cm4_mhz |  | 3.0393 | 3.728 |
| stability | gm_cm4_db | at least 10 dB | 19.73 | 15.41 |
| stability | gm_cm4_at_mhz |  | 14.637 | 12.347 |
| stability | gm_down_cm1_db | at least 20 dB | 34.89 | 34.59 |
| stability | f_down_cm1_khz |  | 0 | 0 |
| stability | gm_down_cm2_db | at least 20 dB | 45.68 | 44.25 |
| stability | f_down_cm2_khz |  | 0 | 0 |
| stability | gm_down_cm3_db | at least 20 dB | 77.14 | 200 |
| stability | f_down_cm3_khz |  | 0 | FAILED |
| stability | gm_down_cm4_db | at least 20 dB | 36.44 | 37.39 |
| stability | f_down_cm4_khz |  | 0 | 0 |
| stability | multiple_crossings | at most 0 | 0 | 0 |
| stability cload=0 | fc_search |  | 2.0556e+05..2.5134e+05 | 2.4905e+05..3.0895e+05 |
| stability cload=0 | code |  | 0 | 7 |
| stability cload=0 | pm_dm1_deg |  | 77.52 | 69.2 |
| stability cload=0 | ugf_dm1_mhz |  | 6.4519 | 8.0348 |
| stability cload=0 | gm_dm1_db |  | 19.37 | 18.38 |
| stability cload=0 | gm_dm1_at_mhz |  | 58.768 | 48.115 |
| stability cload=0 | pm_dm2_deg |  | 75.27 | 67.17 |
| stability cload=0 | ugf_dm2_mhz |  | 6.4731 | 8.0497 |
| stability cload=0 | gm_dm2_db |  | 19.39 | 18.48 |
| stability cload=0 | gm_dm2_at_mhz |  | 59.212 | 48.464 |
| stability cload=0 | pm_dm3_deg |  | 75.86 | 67.87 |
| stability cload=0 | ugf_dm3_mhz |  | 6.4374 | 7.9912 |
| stability cload=0 | gm_dm3_db |  | 19.37 | 18.52 |
| stability cload=0 | gm_dm3_at_mhz |  | 59.412 | 48.875 |
| stability cload=0 | pm_dm4_deg | at least 55 deg | 74.41 | 66.11 |
| stability cload=0 | ugf_dm4_mhz |  | 6.7066 | 8.3593 |
| stability cload=0 | gm_dm4_db | at least 10 dB | 19.06 | 17.95 |
| stability cload=0 | gm_dm4_at_mhz |  | 57.846 | 47.163 |
| stability cload=0 | pm_cm1_deg |  | 64.48 | 56.76 |
| stability cload=0 | ugf_cm1_mhz |  | 3.0062 | 3.6875 |
| stability cload=0 | gm_cm1_db |  | 24.84 | 19.67 |
| stability cload=0 | gm_cm1_at_mhz |  | 22.671 | 17.534 |
| stability cload=0 | pm_cm2_deg |  | 64.32 | 56.38 |
| stability cload=0 | ugf_cm2_mhz |  | 3.0241 | 3.7179 |
| stability cload=0 | gm_cm2_db |  | 24.93 | 19.62 |
| stability cload=0 | gm_cm2_at_mhz |  | 22.691 | 17.409 |
| stability cload=0 | pm_cm3_deg |  | 64.38 | 56.59 |
| stability cload=0 | ugf_cm3_mhz |  | 2.996 | 3.6794 |
| stability cload=0 | gm_cm3_db |  | 25.17 | 19.85 |
| stability cload=0 | gm_cm3_at_mhz |  | 22.953 | 17.559 |
| stability cload=0 | pm_cm4_deg | at least 45 deg | 64.26 | 56.14 |
| stability cload=0 | ugf_cm4_mhz |  | 3.0859 | 3.8059 |
| stability cload=0 | gm_cm4_db | at least 10 dB | 24.43 | 19.21 |
| stability cload=0 | gm_cm4_at_mhz |  | 22.423 | 17.346 |
| stability cload=0 | gm_down_cm1_db |  | 34.89 | 34.59 |
| stability cload=0 | f_down_cm1_khz |  | 0 | 0 |
| stability cload=0 | gm_down_cm2_db |  | 45.68 | 44.25 |
| stability cload=0 | f_down_cm2_khz |  | 0 | 0 |
| stability cload=0 | gm_down_cm3_db |  | 77.14 | 200 |
| stability cload=0 | f_down_cm3_khz |  | 0 | FAILED |
| stability cload=0 | gm_down_cm4_db |  | 36.44 | 37.39 |
| stability cload=0 | f_down_cm4_khz |  | 0 | 0 |
| stability cload=0 | multiple_crossings | at most 0 | 0 | 0 |
