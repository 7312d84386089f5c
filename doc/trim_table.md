# Trim table on the Verilog-A model

The cutoff is trimmed by the 3-bit capacitor code, C(code) = Cu (14 + code), which the search in `benches/trim.inc` chooses at each corner's process and passives at 27 C and 1.2 V and which is then held. At each corner and temperature the model bench fits the Verilog-A model to the op-amp bench on the extracted op-amp and to the trim capacitor and resistor benches on their schematics, and gives the model's cutoff at every code. The transistor cutoff comes from the same run, on the extracted op-amp with the other blocks schematic.

Written by `make trim-table` (run `trim-table-4a5935c-dirty`), which ran `signoff sim benches/aids.toml model_codes --corner CORNER --at temp=T` at typ, slow_cold, fast_hot, fast_cold and at -40, 27, 85 C, 3 runs at a time, on tree `4a5935c-dirty`, in 700 s.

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
| typ | -40 | 3 | 253.34 | +1.34 | 255.15 | -0.71 |
| typ | 27 | 3 | 251.00 | +0.40 | 253.12 | -0.84 |
| typ | 85 | 3 | 248.06 | -0.78 | 250.64 | -1.03 |
| slow_cold | -40 | 7 | 252.71 | +1.08 | 254.25 | -0.60 |
| slow_cold | 27 | 7 | 250.22 | +0.09 | 252.19 | -0.78 |
| slow_cold | 85 | 7 | 247.22 | -1.11 | 249.55 | -0.93 |
| fast_hot | -40 | 0 | 254.58 | +1.83 | 256.56 | -0.77 |
| fast_hot | 27 | 0 | 252.34 | +0.93 | 254.57 | -0.88 |
| fast_hot | 85 | 0 | 249.47 | -0.21 | 252.14 | -1.06 |
| fast_cold | -40 | 0 | 254.58 | +1.83 | 256.56 | -0.77 |
| fast_cold | 27 | 0 | 252.34 | +0.93 | 254.57 | -0.88 |
| fast_cold | 85 | 0 | 249.47 | -0.21 | 252.14 | -1.06 |

## 3. Model cutoff at every code

The model's cutoff in kHz at each code is given below, the chosen code in bold.

| Corner | Temperature (C) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| typ | -40 | 307.87 | 287.25 | 269.24 | **253.34** | 239.18 | 226.50 | 215.07 | 204.75 |
| typ | 27 | 305.01 | 284.63 | 266.81 | **251.00** | 236.97 | 224.43 | 213.08 | 202.81 |
| typ | 85 | 301.69 | 281.52 | 263.71 | **248.06** | 234.18 | 221.80 | 210.69 | 200.59 |
| slow_cold | -40 | 380.00 | 354.62 | 332.19 | 312.48 | 295.01 | 279.42 | 265.44 | **252.71** |
| slow_cold | 27 | 376.50 | 351.04 | 328.88 | 309.38 | 292.07 | 276.61 | 262.72 | **250.22** |
| slow_cold | 85 | 372.00 | 346.93 | 325.08 | 305.83 | 288.72 | 273.41 | 259.64 | **247.22** |
| fast_hot | -40 | **254.58** | 237.63 | 222.63 | 209.43 | 197.73 | 187.30 | 177.94 | 169.37 |
| fast_hot | 27 | **252.34** | 235.34 | 220.48 | 207.42 | 195.83 | 185.47 | 176.18 | 167.81 |
| fast_hot | 85 | **249.47** | 232.65 | 217.99 | 205.08 | 193.62 | 183.36 | 174.14 | 165.83 |
| fast_cold | -40 | **254.58** | 237.63 | 222.63 | 209.43 | 197.73 | 187.30 | 177.94 | 169.37 |
| fast_cold | 27 | **252.34** | 235.34 | 220.48 | 207.42 | 195.83 | 185.47 | 176.18 | 167.81 |
| fast_cold | 85 | **249.47** | 232.65 | 217.99 | 205.08 | 193.62 | 183.36 | 174.14 | 165.83 |

## 4. Findings

The largest residual is +1.83 % (254.58 kHz), fast_hot at -40 C (code 0). Every model cutoff at the chosen code lies within the 235 to 265 kHz row (model_fc), which allows -6 to +6 %. Every run holds the ±2.5 % design target. The largest error of the model against the transistor cutoff is -1.06 %, fast_hot at 85 C (code 0), against the -3 to 3 % row (model_cutoff). The search picked the same code at every temperature of a corner (typ 3, slow_cold 7, fast_hot 0, fast_cold 0). The code is chosen at 27 C and held, so the residuals at -40 and 85 C include the cutoff's drift with temperature.

![Model cutoff against code at 27 C](figures/trim_table.png)

*Model cutoff against trim code at 27 C, one curve for each corner with its chosen code circled, and 250 kHz with the ±2.5 % design target marked. Model fitted to the extracted op-amp and the schematic trim capacitors and resistors, run `trim-table-4a5935c-dirty`.*
