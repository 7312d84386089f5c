# aaf and aaf4: anti-alias filters for a SAR ADC

`aaf` is a fully differential second-order active-RC low-pass filter with a maximally flat
(Butterworth) 250 kHz cutoff, and `aaf4` its fourth-order version. Both sit between a 1 kohm source
and the 2 pF sampling capacitor of a microcontroller's SAR ADC, on IHP SG13G2 (sg13_lv MOS, rppd
resistors, cap_cmim capacitors), from 1.08 to 1.32 V and -40 to 85 C, with the same pins and the same
3-bit binary-weighted capacitor trim, set once for each process corner.

`aaf` is a ladder-to-integrator synthesis of a singly terminated LC prototype: two fully
differential integrators share one op-amp cell, and crossed wires take the place of sign inversion.
`aaf4` is the leapfrog of a doubly terminated fourth-order Butterworth LC ladder: four integrators,
the first and last damped by the terminations, on the same op-amp and trim capacitor cells, with its
own resistor network `aafnet4` and a second size of the bias block, `bias4`, which feeds each op-amp
two thirds of the bias current so that the four op-amps stay within the power row. Verilog-A models
(`model/aaf.va`, `model/aaf4.va`) take their parameters from the block testbenches at each corner
and follow the extracted filters' cutoffs.

```
              ┌───────────── R1 50k, output feedback (straight) ─────────────┐
              │     ┌─ Rd 48.1k, damping (straight) ─┐                       │
              ▼     ▼                                │                       │
 inp, inn ── R1 49k ╳ ──► integrator 1 ──────── v1 ──┴── ╳ R2 100k ──► integrator 2 ──┬── outp, outn
 (1k source)             op-amp 1, 2 trimcaps                       op-amp 2, 2 trimcaps   2 pF each

 inp, inn ── 500k each ── vcm of both op-amps      ╳ : crossed pair of wires
 ibias ── bias ── ib1, ib2                         trim2..trim0 ── all four trimcaps
```

```
 inp, inn ─ Rin1 ╳ ─► int 1 ── v1 ── r21 ╳ ─► int 2 ── v2 ── r32 ╳ ─► int 3 ── v3 ── r43 ╳ ─► int 4 ──┬── outp, outn
 (1k source)        ▲ rd1, rf12 (v1, v2)    ▲ r23 (v3)             ▲ r34 (v4)              ▲ rd4 (v4)
 aaf4: g = 0.7654, 1.8478, 1.8478, 0.7654; damping rd1 and rd4 (terminations); ╳ : crossed pair
 ibias ── bias4 ── ib1..ib4 (3.33 uA each)          trim2..trim0 ── all eight trimcaps
```

In `aaf`, integrator 1 sums the input (crossed), its own output through the damping resistor and the filter
output (both straight). Integrator 2 integrates V1 (crossed). The common-mode reference of both
op-amps is the input common mode, sensed by two 500 kohm resistors. The damping resistor sits 3.8 %
under 50 kohm, so that the op-amps' finite bandwidth and the summing-node parasitics, which raise Q,
leave the drawn filter at Q = 0.7071 in the middle of its corners. Each trim pin has a weak pull to
code 3, the centre code, so that an open pin has a defined level.

In `aaf4` every term of the state equations comes in through its own resistor string, crossed for a
plus sign. The states are scaled (V1 at 0.66, V2 at 0.86 and V3 at 1.07) so that none peaks above
about 1.2 times the output, every resistor is a whole number of one 1.81 kohm rppd unit, and a few
units in each branch correct for the op-amps and the network's wiring, refined on the extracted
filter's sweeps at the four corners. `sizing/ladder.py` computes the network and writes
`cells/aafnet4.spice`. The resistors are scaled so that the passive corners need the two end codes,
code 3 serving the typical filter. The op-amps' gain-bandwidth, which moves 1.5 to 1 over the
corners, leaves the response up to 0.41 dB from a fourth-order Butterworth between 0.1 and 2 times
the cutoff, against the 0.3 dB of aaf4's own row butterworth_shape, which stands unmet after three
recorded attempts.

## Getting started

A fresh clone needs GNU make, Python 3 and the tools that this machine provides: `signoff`,
`ngspice`, `openvaf`, `magic`, `netgen` and `klayout` on the PATH, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` when `PDK_ROOT` is not set) and KLayout's Python as `PYTHON_EXE`
(default `/opt/eda/bin/python3`). `.ci/run` checks each of them before it starts.

No Python package has to be installed by hand. When the calling `python3` lacks a package of
`requirements.txt`, the Makefile builds a virtual environment of its own in `.venv` from that file
on first use and runs the project's Python in it, so both jobs below work on a fresh clone. The main
job draws the six blocks, compiles the models, extracts aafnet4 and runs the cutoff and function
benches of aaf and the cutoff bench of aaf4 at typ:

    make sim

The tests (pytest), the sign-off of every configuration and a print of `signoff/pending` run by

    make test

`make nodesets` is a design aid, outside CI. It rewrites `benches/aaf_nodesets.inc` and
`benches/aaf4_nodesets.inc`, the operating-point starts of the filters' named nets, each fitted as a
quadratic in the supply through the operating points at the four corners. A node set only starts
Newton's method, so a stale one costs run time and leaves every figure as it is.

## Results

Every figure below comes from run `ci-b88a4c2`: `.ci/run` on a clean clone of b88a4c2 in a fresh
virtual environment with an empty HOME, on 8 cores, 2026-12-25. The tables are written from that
run's `values.csv` files by `doc/characteristics.py`. aaf, the op-amp, bias, bias4, trimcap, aafnet
and aafnet4 configurations ended in SIGNOFF PASS, and aaf4 in SIGNOFF OPEN with only the own row
butterworth_shape missed, out of reach after three recorded attempts, which stands in
`signoff/pending`. **extracted** means that every leaf
block in the bench is the netlist that Magic extracted from its drawn layout, capacitance only, with
estimated loads for the wires between the blocks. aaf4's network is simulated with its couplings
below 1 fF moved to ground. **model** figures come from the Verilog-A model with the parameters that
the model bench fitted at the same corner in the same run, and **layout** figures from the project's
rule script on the drawn cell. Each figure is the worst over the four corners (typ, slow_cold,
fast_hot, fast_cold) or over the corners that its row names, a range for a row with two bounds.
The offset and CMRR rows take 30 fixed-seed mismatch samples at each corner, and the offset is given
as mean and 3 sigma.

The first table gives the rows of `signoff/aaf.toml` and of the configurations of its blocks.

<!-- results: begin -->

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| Cutoff after trim | 235 to 265 kHz | 239.9 to 256.2 kHz | fast_hot to typ | extracted, `ci-b88a4c2` |
| Output offset, mean -/+ 3 sigma, 30 samples | -7.5 to 7.5 mV | -3.221 to 3.887 mV | fast_hot | extracted, `ci-b88a4c2` |
| CMRR at 10 kHz, worst of 30 samples | at least 45 dB | 72.93 dB | slow_cold | extracted, `ci-b88a4c2` |
| THD, 0.8 Vppd at 20 kHz | at most -60 dBc | -103.4 dBc | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, op-amp 1 loop | at least 55 deg | 73.51 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, op-amp 2 loop | at least 55 deg | 62.19 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, CM loop 1 | at least 45 deg | 60.02 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, CM loop 2 | at least 45 deg | 53.79 deg | slow_cold | extracted, `ci-b88a4c2` |
| Output noise, 1 kHz to 1 MHz | at most 100 uV | 64.11 uV | typ | extracted, `ci-b88a4c2` |
| Supply power | at most 360 uW | 266.9 uW | typ | extracted, `ci-b88a4c2` |
| Two-tone rejection, 20 kHz less 1 MHz, at typ | at least 20 dB | 23.69 dB | typ | extracted, `ci-b88a4c2` |
| Two-tone rejection, 20 kHz less 1 MHz | at least 20 dB | 23.59 dB | slow_cold | extracted, `ci-b88a4c2` |
| Start-up settling | at most 50 us | 0.9146 us | fast_cold | extracted, `ci-b88a4c2` |
| Model cutoff against the extracted filter | -3 to 3 % | -1.149 to -0.72 % | fast_hot to slow_cold | model against extracted, `ci-b88a4c2` |
| Stretch: Output offset within 4 mV | -4 to 4 mV | -3.221 to 3.887 mV | fast_hot | extracted, `ci-b88a4c2` |
| Stretch: Attenuation at 2 MHz on the model | at least 34 dB | 35.71 dB | slow_cold | model, `ci-b88a4c2` |
| Passband peaking (own row) | at most 0.3 dB | 0.0017 dB | fast_hot | extracted, `ci-b88a4c2` |
| Passband gain at 1 kHz (own row) | -0.3 to 0.3 dB | -0.0501 to -0.0069 dB | slow_cold to fast_cold | extracted, `ci-b88a4c2` |
| Model cutoff at the searched code (own row) | 235 to 265 kHz | 237.1 to 253.9 kHz | fast_hot to typ | model, `ci-b88a4c2` |
| Phase margin, op-amp 2 loop, sampling capacitor open (own row) | at least 55 deg | 72.37 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, CM loop 2, sampling capacitor open (own row) | at least 45 deg | 60.05 deg | slow_cold | extracted, `ci-b88a4c2` |
| Downward gain margin, CM loop 1 (own row) | at least 20 dB | 35.35 dB | slow_cold | extracted, `ci-b88a4c2` |
| Downward gain margin, CM loop 2 (own row) | at least 20 dB | 38.39 dB | slow_cold | extracted, `ci-b88a4c2` |
| Gain margin, op-amp 1 loop (own row) | at least 10 dB | 11.29 dB | fast_cold | extracted, `ci-b88a4c2` |
| Gain margin, op-amp 2 loop (own row) | at least 10 dB | 10.94 dB | fast_cold | extracted, `ci-b88a4c2` |
| Gain margin, CM loop 1 (own row) | at least 10 dB | 23.22 dB | fast_cold | extracted, `ci-b88a4c2` |
| Gain margin, CM loop 2 (own row) | at least 10 dB | 18.69 dB | slow_cold | extracted, `ci-b88a4c2` |
| Loops that cross 0 dB more than once (own row) | at most 0 | 0 | all corners | extracted, `ci-b88a4c2` |
| Op-amp bench loops that cross 0 dB more than once (own row) | at most 0 | 0 | all corners | extracted, `ci-b88a4c2` |
| Q fitted from 1 kHz to 1 MHz (own row) | 0.693 to 0.7212 | 0.7004 to 0.7123 | slow_cold to fast_hot | extracted, `ci-b88a4c2` |
| Cutoff with the trim pins open (own row) | 235 to 265 kHz | 241.2 kHz | typ | extracted, `ci-b88a4c2` |
| Peaking with the trim pins open (own row) | at most 0.3 dB | 0 dB | all corners | extracted, `ci-b88a4c2` |
| Supply current added by open trim pins (own row) | at most 1 uA | 0.0021 uA | fast_hot | extracted, `ci-b88a4c2` |
| Trim pin pull against a driven pin (own row) | at most 50 nA | 38.48 nA | slow_cold | extracted, `ci-b88a4c2` |
| Start-up settling, fast devices at 1.08 V (own row) | at most 50 us | 0.9148 us | fast_hot | extracted, `ci-b88a4c2` |
| Stretch: Op-amp input offset sigma, 30 samples (own row) | at most 0.38 mV | 0.3229 mV | typ | extracted, `ci-b88a4c2` |
| Stretch: Op-amp input offset sigma, ideal resistors, 30 samples (own row) | at most 0.38 mV | 0.3094 mV | typ | extracted, `ci-b88a4c2` |
| Stretch: Op-amp input noise at 100 kHz (own row) | at most 20 nV/rtHz | 18.03 nV/rtHz | fast_hot | extracted, `ci-b88a4c2` |
| Stretch: Op-amp loop crossover in integrator 1 (own row) | at least 10 MHz | 10.12 MHz | fast_hot | extracted, `ci-b88a4c2` |
| Stretch: Op-amp phase margin in integrator 1 (own row) | at least 62 deg | 74.45 deg | slow_cold | extracted, `ci-b88a4c2` |
| Stretch: Loop gain of integrator 2 at 20 kHz (own row) | at least 35 dB | 35.45 dB | fast_hot | extracted, `ci-b88a4c2` |
| Stretch: Bias block and both op-amps (own row) | at most 225 uA | 233.1 uA (missed) | fast_hot | extracted, `ci-b88a4c2` |
| Stretch: 4 Cu trim switch at 1.08 and 1.32 V (own row) | at most 2100 ohm | 1356 ohm | slow_cold | extracted, `ci-b88a4c2` |
| Stretch: Output noise of the resistors (own row) | at most 52 uV | 52.98 uV (missed) | typ | extracted, `ci-b88a4c2` |
| Stretch: Output noise of op-amp 1 (own row) | at most 38 uV | 29.15 uV | typ | extracted, `ci-b88a4c2` |
| Stretch: Output noise of op-amp 2 (own row) | at most 38 uV | 21.28 uV | typ | extracted, `ci-b88a4c2` |
| Op-amp phase margin in integrator 1 (`opamp.toml`) | at least 55 deg | 75.49 deg | slow_cold | extracted, `ci-b88a4c2` |
| Op-amp gain margin in integrator 1 (`opamp.toml`, own row) | at least 10 dB | 11.51 dB | fast_cold | extracted, `ci-b88a4c2` |
| Loops that cross 0 dB more than once (`opamp.toml`, own row) | at most 0 | 0 | all corners | extracted, `ci-b88a4c2` |
| N+ to substrate tie, farthest point (`opamp.toml`, own row) | at most 20 um | 10.95 um | drawn cell | layout, `ci-b88a4c2` |
| Gaps under the wide-metal spacing rules (`opamp.toml`, own row) | at most 0 | 0 | drawn cell | layout, `ci-b88a4c2` |
| Bias output current error (`bias.toml`, own row) | at most 5 % | 0.9507 % | fast_hot | extracted, `ci-b88a4c2` |
| N+ to substrate tie, farthest point (`bias.toml`, own row) | at most 20 um | 3.075 um | drawn cell | layout, `ci-b88a4c2` |
| Gaps under the wide-metal spacing rules (`bias.toml`, own row) | at most 0 | 0 | drawn cell | layout, `ci-b88a4c2` |
| Trim step error against the mean step (`trimcap.toml`, own row) | at most 10 % | 1.821 % | slow_cold | extracted, `ci-b88a4c2` |
| N+ to substrate tie, farthest point (`trimcap.toml`, own row) | at most 20 um | 5 um | drawn cell | layout, `ci-b88a4c2` |
| Gaps under the wide-metal spacing rules (`trimcap.toml`, own row) | at most 0 | 0 | drawn cell | layout, `ci-b88a4c2` |
| R2 over the feedback resistor, ratio error (`aafnet.toml`, own row) | at most 0.5 % | 0.0002224 % | fast_hot | extracted, `ci-b88a4c2` |
| Damping over the feedback resistor, ratio error (`aafnet.toml`, own row) | at most 0.5 % | 0.001639 % | slow_cold | extracted, `ci-b88a4c2` |
| N+ to substrate tie, farthest point (`aafnet.toml`, own row) | at most 0 | 0 | drawn cell | layout, `ci-b88a4c2` |
| Gaps under the wide-metal spacing rules (`aafnet.toml`, own row) | at most 0 | 0 | drawn cell | layout, `ci-b88a4c2` |

<!-- results: end -->

The second table gives the rows of `signoff/aaf4.toml` and of the configurations of its own blocks,
bias4 and aafnet4. The op-amp and trim capacitor are those of aaf.

<!-- aaf4 results: begin -->

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| Cutoff after trim | 235 to 265 kHz | 250.1 to 253.2 kHz | fast_hot to fast_cold | extracted, `ci-b88a4c2` |
| Output offset, mean -/+ 3 sigma, 30 samples | -7.5 to 7.5 mV | -3.68 to 3.473 mV | fast_hot | extracted, `ci-b88a4c2` |
| CMRR at 10 kHz, worst of 30 samples | at least 45 dB | 72.47 dB | slow_cold | extracted, `ci-b88a4c2` |
| THD, 0.8 Vppd at 20 kHz | at most -60 dBc | -84.62 dBc | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, op-amp 1 loop | at least 55 deg | 70.29 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, op-amp 2 loop | at least 55 deg | 68.86 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, CM loop 1 | at least 45 deg | 57.91 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, CM loop 2 | at least 45 deg | 57.53 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, op-amp 3 loop | at least 55 deg | 69.38 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, op-amp 4 loop | at least 55 deg | 58.59 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, CM loop 3 | at least 45 deg | 57.68 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, CM loop 4 | at least 45 deg | 51.31 deg | slow_cold | extracted, `ci-b88a4c2` |
| Output noise, 1 kHz to 1 MHz | at most 100 uV | 80.23 uV | typ | extracted, `ci-b88a4c2` |
| Supply power | at most 360 uW | 347.5 uW | typ | extracted, `ci-b88a4c2` |
| Two-tone rejection, 20 kHz less 1 MHz, at typ | at least 20 dB | 47.83 dB | typ | extracted, `ci-b88a4c2` |
| Two-tone rejection, 20 kHz less 1 MHz | at least 20 dB | 47.35 dB | slow_cold | extracted, `ci-b88a4c2` |
| Start-up settling | at most 50 us | 1.013 us | fast_cold | extracted, `ci-b88a4c2` |
| Model cutoff against the extracted filter | -3 to 3 % | -1.539 to -0.933 % | fast_hot to slow_cold | model against extracted, `ci-b88a4c2` |
| Stretch: Output offset within 4 mV | -4 to 4 mV | -3.68 to 3.473 mV | fast_hot | extracted, `ci-b88a4c2` |
| Stretch: Attenuation at 2 MHz on the model | at least 34 dB | 71.94 dB | slow_cold | model, `ci-b88a4c2` |
| Passband peaking (own row) | at most 0.3 dB | 0.1553 dB | fast_hot | extracted, `ci-b88a4c2` |
| Passband gain at 1 kHz (own row) | -0.3 to 0.3 dB | 0.0251 to 0.1044 dB | slow_cold to fast_cold | extracted, `ci-b88a4c2` |
| Response less fourth-order Butterworth, worst from 0.1 to 2 fc (own row) | -0.3 to 0.3 dB | -0.4014 to 0.4099 dB (missed) | fast_hot to slow_cold | extracted, `ci-b88a4c2` |
| Attenuation at 2 MHz (own row) | at least 65 dB | 70.48 dB | slow_cold | extracted, `ci-b88a4c2` |
| Model cutoff at the searched code (own row) | 235 to 265 kHz | 246.2 to 250.5 kHz | fast_hot to fast_cold | model, `ci-b88a4c2` |
| Phase margin, op-amp 4 loop, sampling capacitor open (own row) | at least 55 deg | 68.02 deg | slow_cold | extracted, `ci-b88a4c2` |
| Phase margin, CM loop 4, sampling capacitor open (own row) | at least 45 deg | 57.42 deg | slow_cold | extracted, `ci-b88a4c2` |
| Downward gain margin, CM loop 1 (own row) | at least 20 dB | 34.26 dB | slow_cold | extracted, `ci-b88a4c2` |
| Downward gain margin, CM loop 2 (own row) | at least 20 dB | 43.7 dB | slow_cold | extracted, `ci-b88a4c2` |
| Downward gain margin, CM loop 3 (own row) | at least 20 dB | 73.3 dB | slow_cold | extracted, `ci-b88a4c2` |
| Downward gain margin, CM loop 4 (own row) | at least 20 dB | 36.97 dB | slow_cold | extracted, `ci-b88a4c2` |
| Gain margin, op-amp 1 loop (own row) | at least 10 dB | 15.98 dB | fast_cold | extracted, `ci-b88a4c2` |
| Gain margin, op-amp 2 loop (own row) | at least 10 dB | 15.93 dB | fast_cold | extracted, `ci-b88a4c2` |
| Gain margin, op-amp 3 loop (own row) | at least 10 dB | 15.89 dB | fast_cold | extracted, `ci-b88a4c2` |
| Gain margin, op-amp 4 loop (own row) | at least 10 dB | 19.24 dB | fast_cold | extracted, `ci-b88a4c2` |
| Gain margin, op-amp 4 loop, sampling capacitor open (own row) | at least 10 dB | 15.73 dB | fast_cold | extracted, `ci-b88a4c2` |
| Gain margin, CM loop 1 (own row) | at least 10 dB | 21.82 dB | slow_cold | extracted, `ci-b88a4c2` |
| Gain margin, CM loop 2 (own row) | at least 10 dB | 21.89 dB | slow_cold | extracted, `ci-b88a4c2` |
| Gain margin, CM loop 3 (own row) | at least 10 dB | 22.13 dB | slow_cold | extracted, `ci-b88a4c2` |
| Gain margin, CM loop 4 (own row) | at least 10 dB | 16.69 dB | slow_cold | extracted, `ci-b88a4c2` |
| Gain margin, CM loop 4, sampling capacitor open (own row) | at least 10 dB | 21.45 dB | slow_cold | extracted, `ci-b88a4c2` |
| Loops that cross 0 dB more than once (own row) | at most 0 | 0 | all corners | extracted, `ci-b88a4c2` |
| Loops that cross 0 dB more than once, sampling capacitor open (own row) | at most 0 | 0 | all corners | extracted, `ci-b88a4c2` |
| Cutoff with the trim pins open (own row) | 235 to 265 kHz | 250.3 kHz | typ | extracted, `ci-b88a4c2` |
| Peaking with the trim pins open (own row) | at most 0.3 dB | 0.0899 dB | slow_cold | extracted, `ci-b88a4c2` |
| Supply current added by open trim pins (own row) | at most 1 uA | 0.0098 uA | fast_hot | extracted, `ci-b88a4c2` |
| Trim pin pull against a driven pin (own row) | at most 50 nA | 38.49 nA | slow_cold | extracted, `ci-b88a4c2` |
| Op-amp output headroom to either rail, 0.8 Vppd at each state's peaking frequency (own row) | at least 150 mV | 246.5 mV | slow_cold | extracted, `ci-b88a4c2` |
| Stretch: THD, 0.8 Vppd at 20 kHz, against aaf's figure (own row) | at most -90 dBc | -84.62 dBc (missed) | slow_cold | extracted, `ci-b88a4c2` |
| Stretch: Output noise of the resistors (own row) | at most 75 uV | 66.72 uV | typ | extracted, `ci-b88a4c2` |
| Stretch: Output noise of the four op-amps (own row) | at most 60 uV | 44.55 uV | typ | extracted, `ci-b88a4c2` |
| Bias output current error (`bias4.toml`, own row) | at most 5 % | 1.188 % | fast_hot | extracted, `ci-b88a4c2` |
| N+ to substrate tie, farthest point (`bias4.toml`, own row) | at most 20 um | 3.075 um | drawn cell | layout, `ci-b88a4c2` |
| Gaps under the wide-metal spacing rules (`bias4.toml`, own row) | at most 0 | 0 | drawn cell | layout, `ci-b88a4c2` |
| Resistor ratios against their unit counts, worst (`aafnet4.toml`, own row) | at most 0.5 % | 0.0004878 % | typ | extracted, `ci-b88a4c2` |
| N+ to substrate tie, farthest point (`aafnet4.toml`, own row) | at most 0 | 0 | drawn cell | layout, `ci-b88a4c2` |
| Gaps under the wide-metal spacing rules (`aafnet4.toml`, own row) | at most 0 | 0 | drawn cell | layout, `ci-b88a4c2` |

<!-- aaf4 results: end -->

The trim search chose the same code at each corner in every trimmed testbench of a filter, as given
in the datasheet's model parameters. The planted faults of aaf (damping resistors drawn crossed,
R2 drawn as one unit and the capacitor unit enlarged, the bit 2 driver drawn on trim1), of aaf4 (one
crossing of aafnet4 wired straight) and of the blocks (one Miller capacitor's top via on the other
side of the op-amp, one trim unit's plate on the wrong group) are patches to the layout or sizing
scripts, and each was caught in the same run. Two stretch rows of aaf and the stretch row thd_90 of aaf4
are missed and stand in `signoff/pending` with their figures and reasons, beside aaf's trim range,
which leaves its wcs corners at the end code 4 % under 250 kHz (a design target, no row), and the
aaf4 row butterworth_shape. The datasheet is `doc/datasheet.rst`, the review findings
and their coverage are in `doc/design_review.rst`, the design failures met are in
`doc/failures.rst`, and the records are in `doc/crossings.md` (run on the earlier circuit, before
the blocks were drawn), `doc/thd_sweep.md`, `doc/trim_table.md`, `doc/model_spectra.md`,
`doc/model_offset.md`, `doc/usage_notes.md`, `doc/crossings4.md` (aaf4 at two crossings),
`doc/psrr.md` and `doc/startup_mismatch.md`.

## Targets

The six leaf blocks are drawn into `build/gds/` (`make gds`, or `make gds-opamp`, `gds-bias`,
`gds-bias4`, `gds-trimcap`, `gds-aafnet`, `gds-aafnet4` for one) and the Verilog-A models are
compiled into `build/model/` (neither is committed). `make extract-aafnet4` writes the extraction of
aafnet4 that the aaf4 benches simulate. `make test` runs the measurement and layout-rule tests
(pytest), then `signoff run` on each configuration in `signoff/` (`aaf.toml` and `aaf4.toml` for the
filters, at the same time on five and three cores, and `opamp.toml`, `bias.toml`, `bias4.toml`,
`trimcap.toml`, `aafnet.toml` and `aafnet4.toml` for the drawn blocks, beside them on one core
each), then prints `signoff/pending`. `sizing/ladder.py` prints aaf4's network, its ideal response
and its noise, swing and gain-bandwidth budgets, and `--netlist` writes `cells/aafnet4.spice`.

Outside CI, the design aids below write their records. Their drivers are in `records/`.

| Target | Record |
|---|---|
| `make blocks` | the op-amp and trim-capacitor testbenches at each corner |
| `make survey` | each device's saturation margin at every corner, on the schematic |
| `make crossings` | the shortest bench of each block at the crossed corners of `doc/crossings.md` |
| `make icmr` | the input common-mode range at slow_cold and fast_hot |
| `make thd-sweep` | THD against output amplitude and tone at slow_cold, `doc/thd_sweep.md` |
| `make trim-table` | the model's cutoff at every code, corner and temperature, `doc/trim_table.md` |
| `make model-spectra`, `make model-offset` | the model's stopband, noise and offset against the transistors at typ, `doc/model_spectra.md`, `doc/model_offset.md` |
| `make usage-notes` | trim steps while running, shorted outputs and a missing or misconnected bias, `doc/usage_notes.md` |
| `make layout-png` | the layout figures of the six blocks |
| `make tables` | the gm/ID tables |

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the
testbenches at every corner and sample, runs DRC, LVS and extraction on the drawn blocks, and judges
each figure against the locked limits in `signoff/aaf.limits.toml`, `signoff/aaf4.limits.toml`,
`signoff/opamp.limits.toml` and `signoff/blocks.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list. It also needs ngspice 45 with the IHP
SG13G2 PDK under `$PDK_ROOT`, OpenVAF for the model, KLayout with its Python (`$PYTHON_EXE`) for
the kit's PCells and the layout figures, Magic and Netgen, Python 3 with the packages of
`requirements.txt` (numpy, pytest, klayout, gdstk, matplotlib), and GNU make. `.ci/run` installs
the packages that come from Debian and PyPI and checks that the other tools are present.

## Contents

| Folder | Content |
|---|---|
| `cells/` | hand-written SPICE subcircuits: `opamp`, `bias`, `bias4`, `trimcap`, `aafnet` and the tops `aaf` and `aaf4` (wiring only); `aafnet4.spice` is written by `sizing/ladder.py` |
| `model/` | `aaf.va` and `aaf4.va`, the Verilog-A models of the filters for OpenVAF |
| `layout/` | `devices.py` (the kit's PCells, one block at a time), `draw.py` (the shared drawing steps), `opamp.py`, `bias.py` (and `bias4.py`, its second size), `trimcap.py`, `aafnet.py` (placement and wiring by hand-written coordinates), `aafnet4.py` (rows of units from the generated netlist), `ground_couplings.py` (the aafnet4 extraction with its sub-femtofarad couplings grounded), `rules.py` (LU.b and wide-metal spacing figures), `png.py` |
| `benches/` | the ngspice decks and command benches that signoff runs: one testbench per row, the block benches, the shared fixture (with `aaf.inc` or `aaf4.inc`, which each configuration includes, setting the filter's order, and the estimated wire loads between the blocks in `aaf_loads.inc` and `aaf4_loads.inc`, on the nets of the tops, which are wiring only), trim search and guard, the probed tops written by `probe_top.py`, the model bench with its decks, and the decks of the design aids with their configurations `aids.toml` and `usage.toml` |
| `records/` | the drivers of the long records (survey, crossings, THD sweep, trim table, model records, usage notes) |
| `aafmeas/` | measurement code: cutoff by interpolation and the second-order fit, THD and tone gains by FFT over whole periods, loop margins, noise shares, offset statistics, common-mode range |
| `sizing/` | `gmid.py` and the gm/ID tables it generates from ngspice sweeps; `ladder.py`, the aaf4 network from the LC ladder |
| `signoff/` | the configurations, the locked limits copies and the pending list |
| `tests/` | pytest tests, their typed-out cases and the planted faults |
| `doc/` | datasheet, design review, crossings, THD sweep, trim table, model and usage records, failure notes, the curves and the scripts that draw them |
