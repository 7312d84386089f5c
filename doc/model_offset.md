# Verilog-A model: output offset at typ

At DC the integrating capacitors carry no current, so the output offset of the filter is set by the op-amp input offsets and the resistor network. With equal resistors the output is 3 vos1 and vos2 to first order, each with the sign that its op-amp's polarity gives, so for equal and independent op-amp sigmas the output sigma is sqrt(9 + 1) = 3.16 times the op-amp sigma. This record compares that figure with the Verilog-A model (`model/aaf.va`) and the transistor filter at typ.

This record is run `model-offset-29bf352`: `make model-offset` on tree `29bf352` (`29bf352-dirty` at the end), in 329 s. The model and op-amp offset sims ran side by side, then the filter's offset samples with -j 2, then the model deck.

| Step | Command | Folder | Cores (-j) | Time (s) |
|---|---|---|---:|---:|
| signoff | `signoff sim signoff/aaf.toml model --corner typ` | build/records/model_offset/model | 1 | 117 |
| signoff | `signoff sim signoff/aaf.toml opamp_offset --corner typ --samples 30` | build/records/model_offset/opamp_offset | 1 | 183 |
| signoff | `signoff sim signoff/aaf.toml offset --corner typ --samples 30` | build/records/model_offset/offset | 2 | 145 |
| ngspice | benches/model_offset.sp on the fitted model | build/records/model_offset/ngspice/offset | 1 | 0.5 |

## 1. Op-amp offset

The op-amp offset testbench (`benches/opamp_offset.sp`, extracted blocks) gave an input offset sigma of 0.3229 mV and a mean of -0.0049 mV over 30 fixed-seed mismatch samples at typ (stretch row opamp_offset_sigma, 0.3229 mV, typ, sigma of 30 samples). The figure is the output offset of op-amp 1 in its resistor network over the noise gain of 3, so it includes the first integrator's resistor mismatch referred to the op-amp input. The model applies the same sigma to both op-amps.

## 2. Model samples

vos1 and vos2 were drawn independently from a normal distribution with zero mean and the sigma above, 1000 pairs from numpy's `default_rng(1)`. The drawn values have a sigma of 0.3252 mV. Each pair has its own model card and instance in one netlist, which one ngspice operating point solves, at the fitted typ parameters of the model run above (a0 58.92 dB, rin 49.00 kohm, rsrc 1.00 kohm, rdamp 48.10 kohm, rfb 50.00 kohm). A least-squares fit of the outputs gives a gain of -3.036 from vos1 and -1.042 from vos2.

## 3. Output offset

The output offset of the model is given below beside the filter's offset bench (`benches/offset.sp`, extracted blocks, untrimmed) and the analytic figure. The bench feeds the binding row offset, whose mean -/+ 3 sigma must lie within -7.5 to 7.5 mV (row figures -3.125 and 3.023 mV, typ, 3sigma of 30 samples).

| Source | Samples | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |
|---|---:|---:|---:|---:|---:|
| Verilog-A model, seed 1 | 1000 | 0.021 | 1.025 | -3.053 | 3.096 |
| Extracted blocks, offset bench | 30 | -0.051 | 1.025 | -3.125 | 3.023 |
| Analytic, sqrt(10) sigma | | 0 | 1.021 | -3.064 | 3.064 |

The model's sigma differs from the analytic figure by +0.3 % and the transistor filter's by +0.3 %. A sigma from 30 samples has a relative standard error of about 13 %, so the transistor figure lies 0.0 standard errors from the analytic one. The transistor samples carry every mismatch of the filter at once, each with its own gain to the output, while the model lumps it into two input offsets of one sigma. The model's draws have zero mean, so it has no systematic offset, while the transistor filter's mean is -0.051 mV.

![Output offset of the model and the transistor filter at typ, run model-offset-29bf352](figures/model_offset.png)
