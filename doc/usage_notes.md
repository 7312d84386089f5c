# Usage notes: trim steps, output shorts and bias faults

The filter `aaf` takes its trim code on three static pins, sinks its 5 uA bias at pin `ibias` and drives the 2 pF sampling capacitors of the SAR ADC from `outp` and `outn`. This note gives what the outputs do when the code changes while the filter runs, when `outp` is shorted to a rail and released, and when the bias input is open or tied to the supply. None of these is a row of the specification.

Written by `make usage-notes` (run `usage-notes-1e1c2e8-dirty`), which ran `signoff sim benches/usage.toml BENCH --corner CORNER -j 1 --out build/usage/BENCH/CORNER` for each bench at typ, slow_cold, fast_hot, fast_cold, 3 runs at a time, on tree `1e1c2e8-dirty`, in 1282 s.

## 1. Method

Every run simulates the filter with the blocks that `signoff/aaf.toml` extracts from their layouts, at the corners below. The short and bias decks first run the trim search of `benches/trim.inc` and keep its code, and every deck checks the healthy filter with `benches/guard.inc` before the fault is applied.

| Corner | Process | Supply (V) | Temperature (C) | rppd | cap_cmim | Trim code |
|---|---|---:|---:|---|---|---:|
| typ | tt | 1.2 | 27 | typ | typ | 2 |
| slow_cold | ss | 1.08 | -40 | bcs | bcs | 6 |
| fast_hot | ff | 1.32 | 85 | wcs | wcs | 0 |
| fast_cold | ff | 1.32 | -40 | wcs | wcs | 0 |

`benches/usage_trimstep.sp` drives a second filter at the final code throughout, from the same source, and reads the deviation of the stepped filter's differential output from it. Each step is a transient from the operating point at the first code, with all three pins switched in 10 ns at 12.5 us and 20 us of simulation after. The input is either 0.4 V differential DC or a 20 kHz sine of 0.4 V peak differential, whose crest falls at the step. The glitch is the peak deviation after the step, and the settling time runs from the step to the last sample more than 1 mV from the reference, read at the 20 ns print step.

`benches/usage_short.sp` closes a 1 ohm switch from `outp` to ground, or to `vdd` so that the short draws through the supply, from 5 to 25 us of a transient that starts from the operating point with 0.4 V differential DC at the input. The supply current is averaged over the last 10 us of the short, and the recovery time runs from the release to the last sample at which either output is more than 1 % from its level before the short.

`benches/usage_ibias.sp` starts each case from 0 V with a 10 us supply ramp and 0.4 V differential DC at the input. The output common mode, differential output and supply current are averaged from 450 to 500 us. A 20 kHz sine of 0.2 V peak differential is then added, and its gain is read from the fundamental over the period from 550 to 600 us. The bias input is open with the bias source set to 0, or tied to `vdd` through 1 ohm. With the input open only leakage biases the op-amps, and their outputs move for milliseconds. The figures are those at 500 us, and the drift row gives the larger change of either output from its average over 350 to 400 us.

## 2. Trim code changed while running

Each step rewrites all three trim pins at once while the filter runs. The largest glitch is 147.1 mV, for the step from 0 to 7 with the DC input at slow_cold. The slowest step settles to within 1 mV of the reference 6.81 us after the code changes (0 to 7, 20 kHz sine input, fast_hot). The table gives each step at each corner.

| Condition | Figure | typ | slow_cold | fast_hot | fast_cold | Over corners |
|---|---|---:|---:|---:|---:|---:|
| 3 to 4, DC | Glitch (mV) | 96.8 | 98.5 | 95.7 | 94.7 | 94.7 to 98.5 |
| 3 to 4, DC | Settling to 1 mV (us) | 4.60 | 3.70 | 5.63 | 5.45 | 3.70 to 5.63 |
| 4 to 3, DC | Glitch (mV) | 76.8 | 78.6 | 76.1 | 75.1 | 75.1 to 78.6 |
| 4 to 3, DC | Settling to 1 mV (us) | 4.24 | 3.41 | 5.17 | 5.01 | 3.41 to 5.17 |
| 0 to 7, DC | Glitch (mV) | 144.6 | 147.1 | 142.7 | 140.4 | 140.4 to 147.1 |
| 0 to 7, DC | Settling to 1 mV (us) | 5.55 | 4.48 | 6.79 | 6.60 | 4.48 to 6.79 |
| 7 to 0, DC | Glitch (mV) | 14.2 | 7.8 | 16.9 | 16.2 | 7.8 to 16.9 |
| 7 to 0, DC | Settling to 1 mV (us) | 1.11 | 0.96 | 1.31 | 1.27 | 0.96 to 1.31 |
| 3 to 4, 20 kHz sine | Glitch (mV) | 95.8 | 97.9 | 94.1 | 93.4 | 93.4 to 97.9 |
| 3 to 4, 20 kHz sine | Settling to 1 mV (us) | 4.61 | 3.70 | 5.63 | 5.47 | 3.70 to 5.63 |
| 4 to 3, 20 kHz sine | Glitch (mV) | 76.6 | 78.4 | 75.8 | 74.8 | 74.8 to 78.4 |
| 4 to 3, 20 kHz sine | Settling to 1 mV (us) | 4.24 | 3.41 | 5.17 | 5.01 | 3.41 to 5.17 |
| 0 to 7, 20 kHz sine | Glitch (mV) | 141.5 | 145.1 | 138.3 | 136.0 | 136.0 to 145.1 |
| 0 to 7, 20 kHz sine | Settling to 1 mV (us) | 5.58 | 4.48 | 6.81 | 6.64 | 4.48 to 6.81 |
| 7 to 0, 20 kHz sine | Glitch (mV) | 16.6 | 9.4 | 20.4 | 19.6 | 9.4 to 20.4 |
| 7 to 0, 20 kHz sine | Settling to 1 mV (us) | 0.97 | 0.86 | 1.07 | 1.05 | 0.86 to 1.07 |

## 3. Output shorted to a rail

`outp` was shorted for 20 us and released. With outp to ground the supply current is at most 8.29 mA (fast_cold), and the outputs are back within 1 % of their levels 4.92 us after release at worst (fast_hot). With outp to vdd the supply current is at most 0.24 mA (fast_hot), and the outputs are back within 1 % of their levels 3.78 us after release at worst (fast_hot). The table gives the figures at each corner.

| Condition | Figure | typ | slow_cold | fast_hot | fast_cold | Over corners |
|---|---|---:|---:|---:|---:|---:|
| outp to ground | outp before the short (V) | 0.801 | 0.801 | 0.802 | 0.801 | 0.801 to 0.802 |
| outp to ground | Supply current before (uA) | 222.4 | 209.6 | 233.0 | 224.9 | 209.6 to 233.0 |
| outp to ground | Supply current, shorted (mA) | 5.169 | 3.950 | 6.509 | 8.289 | 3.950 to 8.289 |
| outp to ground | Peak supply current (mA) | 5.169 | 3.950 | 6.509 | 8.290 | 3.950 to 8.290 |
| outp to ground | Current in the short (mA) | 5.022 | 3.794 | 6.350 | 8.134 | 3.794 to 8.134 |
| outp to ground | Recovery to 1 % (us) | 4.62 | 4.56 | 4.92 | 4.80 | 4.56 to 4.92 |
| outp to vdd | outp before the short (V) | 0.801 | 0.801 | 0.802 | 0.801 | 0.801 to 0.802 |
| outp to vdd | Supply current before (uA) | 222.4 | 209.6 | 233.0 | 224.9 | 209.6 to 233.0 |
| outp to vdd | Supply current, shorted (mA) | 0.228 | 0.214 | 0.240 | 0.232 | 0.214 to 0.240 |
| outp to vdd | Peak supply current (mA) | 0.237 | 0.222 | 0.249 | 0.241 | 0.222 to 0.249 |
| outp to vdd | Current in the short (mA) | 0.045 | 0.042 | 0.047 | 0.046 | 0.042 to 0.047 |
| outp to vdd | Recovery to 1 % (us) | 2.34 | 2.16 | 3.78 | 2.56 | 2.16 to 3.78 |

## 4. Bias input open or tied to the supply

With the bias input open the filter draws 6.6 to 10.7 uA, its output common mode is 750.9 to 897.2 mV at 500 us and still moves by up to 53.9 mV in 100 us, and its gain at 20 kHz is -15.83 to -2.35 dB. With the bias input tied to vdd the filter draws 804.5 to 1289.8 uA, its output common mode is 602.0 to 603.3 mV at 500 us, and its gain at 20 kHz is -0.05 to -0.01 dB. The table gives every case at each corner, normal bias first, from the same deck.

| Condition | Figure | typ | slow_cold | fast_hot | fast_cold | Over corners |
|---|---|---:|---:|---:|---:|---:|
| 5 uA | Output common mode (mV) | 602.0 | 602.4 | 602.1 | 601.5 | 601.5 to 602.4 |
| 5 uA | Differential output (mV) | 398.7 | 397.7 | 399.6 | 399.7 | 397.7 to 399.7 |
| 5 uA | Supply current (uA) | 222.4 | 209.6 | 233.0 | 224.9 | 209.6 to 233.0 |
| 5 uA | Drift over 100 us (mV) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| 5 uA | Gain at 20 kHz (dB) | -0.03 | -0.06 | -0.01 | -0.01 | -0.06 to -0.01 |
| open | Output common mode (mV) | 808.5 | 768.8 | 750.9 | 897.2 | 750.9 to 897.2 |
| open | Differential output (mV) | 10.3 | -203.4 | -12.1 | 49.3 | -203.4 to 49.3 |
| open | Supply current (uA) | 7.8 | 6.6 | 8.9 | 10.7 | 6.6 to 10.7 |
| open | Drift over 100 us (mV) | 27.76 | 7.01 | 0.00 | 53.90 | 0.00 to 53.90 |
| open | Gain at 20 kHz (dB) | -8.39 | -15.83 | -2.35 | -9.46 | -15.83 to -2.35 |
| tied to vdd | Output common mode (mV) | 602.6 | 602.9 | 603.3 | 602.0 | 602.0 to 603.3 |
| tied to vdd | Differential output (mV) | 398.8 | 397.8 | 399.6 | 399.6 | 397.8 to 399.6 |
| tied to vdd | Supply current (uA) | 992.5 | 804.5 | 1141.7 | 1289.8 | 804.5 to 1289.8 |
| tied to vdd | Drift over 100 us (mV) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| tied to vdd | Gain at 20 kHz (dB) | -0.03 | -0.05 | -0.01 | -0.01 | -0.05 to -0.01 |

The filter passes 20 kHz where its gain lies within 1 dB of the gain with normal bias at the same corner, as the table below gives.

| Bias input | typ | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|
| open | no | no | no | no |
| tied to vdd | yes | yes | yes | yes |
