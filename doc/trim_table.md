# Trim table on the Verilog-A model

The cutoff is trimmed by the 3-bit capacitor code, C(code) = Cu (14 + code), which the search in `benches/trim.inc` chooses at each corner's process and passives at 27 C and 1.2 V and which is then held. At each corner and temperature the model bench fits the Verilog-A model to the op-amp, trim capacitor and resistor benches on the blocks that `signoff/aaf.toml` extracts, and gives the model's cutoff at every code. The transistor cutoff comes from the same run, on the same blocks.

Written by `make trim-table` (run `trim-table-29bf352`), which ran `signoff sim benches/aids.toml model_codes --corner CORNER --at temp=T` at typ, slow_cold, fast_hot, fast_cold and at -40, 27, 85 C, 3 runs at a time, on tree `29bf352` (`29bf352-dirty` at the end), in 346 s.

## 1. Corners

Every corner keeps its process, supply and passives at each of the three temperatures.

| Corner | Process | Supply (V) | rppd | cap_cmim |
|---|---|---:|---|---|
| typ | tt | 1.2 | typ | typ |
| slow_cold | ss | 1.08 | bcs | bcs |
| fast_hot | ff | 1.32 | wcs | wcs |
| fast_cold | ff | 1.32 | wcs | wcs |

fast_hot and fast_cold differ in their temperature alone, so at each temperature of this table they are run with the same settings.

## 2. Cutoff at the chosen code

The table gives the chosen code, the model's cutoff at that code with its residual against 250 kHz, and the transistor cutoff with the model's error against it. A run that failed or left a figure out shows FAILED.

| Corner | Temperature (C) | Code | Model (kHz) | Residual (%) | Transistors (kHz) | Model against transistors (%) |
|---|---:|---:|---:|---:|---:|---:|
| typ | -40 | 2 | 256.08 | +2.43 | 258.00 | -0.74 |
| typ | 27 | 2 | 253.83 | +1.53 | 256.04 | -0.86 |
| typ | 85 | 2 | 251.16 | +0.46 | 253.66 | -0.98 |
| slow_cold | -40 | 6 | 253.39 | +1.35 | 255.15 | -0.69 |
| slow_cold | 27 | 6 | 251.05 | +0.42 | 253.18 | -0.84 |
| slow_cold | 85 | 6 | 248.10 | -0.76 | 250.73 | -1.05 |
| fast_hot | -40 | 0 | 241.68 | -3.33 | 243.83 | -0.88 |
| fast_hot | 27 | 0 | 239.61 | -4.15 | 242.02 | -0.99 |
| fast_hot | 85 | 0 | 237.13 | -5.15 | 239.78 | -1.11 |
| fast_cold | -40 | 0 | 241.68 | -3.33 | 243.83 | -0.88 |
| fast_cold | 27 | 0 | 239.61 | -4.15 | 242.02 | -0.99 |
| fast_cold | 85 | 0 | 237.13 | -5.15 | 239.78 | -1.11 |

## 3. Model cutoff at every code

The model's cutoff in kHz at each code is given below, the chosen code in bold.

| Corner | Temperature (C) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| typ | -40 | 292.01 | 272.84 | **256.08** | 241.22 | 227.98 | 216.10 | 205.42 | 195.75 |
| typ | 27 | 289.40 | 270.43 | **253.83** | 239.10 | 225.95 | 214.15 | 203.53 | 193.91 |
| typ | 85 | 286.33 | 267.61 | **251.16** | 236.52 | 223.53 | 211.89 | 201.35 | 191.78 |
| slow_cold | -40 | 359.92 | 336.48 | 315.82 | 297.48 | 281.19 | 266.62 | **253.39** | 241.38 |
| slow_cold | 27 | 356.75 | 333.32 | 312.76 | 294.60 | 278.44 | 264.00 | **251.05** | 239.15 |
| slow_cold | 85 | 352.77 | 329.51 | 309.22 | 291.26 | 275.27 | 260.95 | **248.10** | 236.49 |
| fast_hot | -40 | **241.68** | 225.87 | 212.01 | 199.71 | 188.73 | 178.87 | 169.98 | 161.92 |
| fast_hot | 27 | **239.61** | 223.93 | 210.06 | 197.81 | 186.94 | 177.23 | 168.48 | 160.46 |
| fast_hot | 85 | **237.13** | 221.40 | 207.70 | 195.60 | 184.84 | 175.21 | 166.57 | 158.76 |
| fast_cold | -40 | **241.68** | 225.87 | 212.01 | 199.71 | 188.73 | 178.87 | 169.98 | 161.92 |
| fast_cold | 27 | **239.61** | 223.93 | 210.06 | 197.81 | 186.94 | 177.23 | 168.48 | 160.46 |
| fast_cold | 85 | **237.13** | 221.40 | 207.70 | 195.60 | 184.84 | 175.21 | 166.57 | 158.76 |

## 4. Findings

The largest residual is -5.15 % (237.13 kHz), fast_hot at 85 C (code 0). Every model cutoff at the chosen code lies within the 235 to 265 kHz row (model_fc), which allows -6 to +6 %. 6 of 12 runs exceed the ±2.5 % design target: fast_hot at -40 C (code 0), fast_hot at 27 C (code 0), fast_hot at 85 C (code 0), fast_cold at -40 C (code 0), fast_cold at 27 C (code 0), fast_cold at 85 C (code 0). The largest error of the model against the transistor cutoff is -1.11 %, fast_hot at 85 C (code 0), against the -3 to 3 % row (model_cutoff). The search picked the same code at every temperature of a corner (typ 2, slow_cold 6, fast_hot 0, fast_cold 0). The code is chosen at 27 C and held, so the residuals at -40 and 85 C include the cutoff's drift with temperature.

![Model cutoff against code at 27 C](figures/trim_table.png)

*Model cutoff against trim code at 27 C, one curve for each corner with its chosen code circled, and 250 kHz with the ±2.5 % design target marked. Model fitted to the extracted blocks, run `trim-table-29bf352`.*
