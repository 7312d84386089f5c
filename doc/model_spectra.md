# Verilog-A model: stopband and noise at typ

The Verilog-A model (`model/aaf.va`) describes the filter by its two differential state equations, with single-pole op-amps, white and 1/f op-amp input noise, thermal noise in the resistors, and the source resistance as a parameter. Its parameters were fitted at typ by the model bench from the op-amp, trim-capacitor and resistor decks, with the extracted op-amp, and the model runs at the code that the trim search of the transistor filter picks.

This record is run `model-spectra-29bf352-dirty`: `make model-spectra` on tree `29bf352-dirty`, in 92 s. The two signoff sims ran side by side, and the model's noise deck ran after them.

| Step | Command | Folder | Cores (-j) | Time (s) |
|---|---|---|---:|---:|
| signoff | `signoff sim signoff/aaf.toml model --corner typ` | build/records/model_spectra/model | 1 | 91 |
| signoff | `signoff sim signoff/aaf.toml noise --corner typ` | build/records/model_spectra/noise | 1 | 31 |
| ngspice | benches/model_noise.sp on the fitted model | build/records/model_spectra/ngspice/noise | 1 | 0.2 |

## 1. Fitted parameters

The model bench printed the following parameters at typ. The same op-amp values drive both op-amps of the model.

| Parameter | Value | Unit |
|---|---:|---|
| Trim code of the transistor search | 2 |  |
| Op-amp DC gain a0 | 58.92 | dB |
| Op-amp gain-bandwidth gbw | 16.46 | MHz |
| Op-amp white input noise vn | 15.44 | nV/rtHz |
| Op-amp 1/f corner fk | 24.74 | kHz |
| Fixed capacitance cfixed | 7.5188 | pF |
| Bit weights cbit0, cbit1, cbit2 | 0.5236, 1.0464, 2.0937 | pF |
| Resistors rin, rdamp, rfb, r2 | 49.00, 48.10, 50.00, 100.00 | kohm |
| Source resistance rsrc | 1.00 | kohm |
| Model cutoff | 253.83 | kHz |
| Transistor cutoff, extracted blocks | 256.04 | kHz |

## 2. Stopband

Attenuation is read against the gain at 1 kHz, interpolated in dB over log frequency on sweeps of 40 points a decade. The model column is the model bench's own sweep to 20 MHz, and the extracted column is the transistor cutoff deck of the same model bench run (the blocks that signoff/aaf.toml extracts), whose sweep ends at 10 MHz.

| Frequency (MHz) | Model (dB) | Extracted blocks (dB) | Model less extracted (dB) |
|---:|---:|---:|---:|
| 1 | 23.77 | 23.63 | 0.14 |
| 2 | 35.88 | 35.44 | 0.44 |
| 5 | 52.40 | 50.20 | 2.21 |
| 10 | 66.31 | 60.84 | 5.48 |
| 20 | 83.34 | not simulated | not simulated |

The model's figure at 2 MHz is also the stopband row's figure in the same run (35.88 dB). The model and the transistors differ by +0.44 dB at 2 MHz. Above that the model attenuates more, by 2.2 dB at 5 MHz and 5.5 dB at 10 MHz. Between 5 and 10 MHz the transistor response falls by 35 dB a decade, less than the 40 dB of a second-order response, which points to a path around the op-amps. Their output impedance rises with frequency, so part of the input reaches the outputs through the integrating capacitors. The model's op-amps drive their outputs as ideal sources, and their single pole makes the model fall by 46 dB a decade there. Stopband figures from the model above 2 MHz are therefore optimistic.

![Response of the model and the transistor filter at typ, run model-spectra-29bf352-dirty](figures/model_stopband.png)

## 3. Output noise

Both spectra are differential output noise densities from ngspice `.noise` at typ with the 1 kohm source. The model's spectrum comes from `benches/model_noise.sp` at the fitted parameters and the transistor spectrum from the noise bench (`benches/noise.sp`, extracted op-amp), whose sweep ends at 1 MHz. The spot densities follow.

| Frequency (kHz) | Model (nV/rtHz) | Extracted blocks (nV/rtHz) | Model less extracted (dB) |
|---:|---:|---:|---:|
| 1 | 268.0 | 301.9 | -1.03 |
| 10 | 131.0 | 135.6 | -0.30 |
| 100 | 108.6 | 106.3 | 0.19 |
| 250 | 84.9 | 83.7 | 0.12 |
| 1000 | 21.0 | 21.7 | -0.28 |
| 2000 | 16.5 | not simulated | not simulated |
| 5000 | 14.8 | not simulated | not simulated |
| 10000 | 13.1 | not simulated | not simulated |

The integrated noise from 1 kHz to 1 MHz splits by source as follows. The shares add in power to the total.

| Source | Model (uVrms) | Extracted blocks (uVrms) |
|---|---:|---:|
| Resistors, including the source | 52.7 | 53.0 |
| Op-amp 1 | 30.7 | 29.1 |
| Op-amp 2 | 20.6 | 21.3 |
| Bias block and trim switches | not modelled | 0.8 |
| Total | 64.4 | 64.1 |

From 10 kHz to 1 MHz the two spectra agree within 0.30 dB. The largest difference is -1.03 dB at 1 kHz, below the fitted 1/f corner of 24.7 kHz. Note that the model's op-amp noise has only a white and a 1/f term, fitted to the op-amp deck, and its resistors have only thermal noise. The model also has no bias block or trim switches. Above 1 MHz the model's density levels off near the white input noise of op-amp 2 (15.4 nV/rtHz), whose noise gain approaches one there, and no transistor spectrum was simulated in that range.

![Output noise of the model and the transistor filter at typ, run model-spectra-29bf352-dirty](figures/model_noise.png)
