# aaf: second-order anti-alias filter for a SAR ADC

`aaf` is a fully differential second-order active-RC low-pass filter with a maximally flat
(Butterworth) 250 kHz cutoff. It sits between a 1 kohm source and the 2 pF sampling capacitor of a
microcontroller's SAR ADC, on IHP SG13G2 (sg13_lv MOS, rppd resistors, cap_cmim capacitors), from
1.08 to 1.32 V and -40 to 85 C. A 3-bit binary-weighted capacitor trim, set once for each process
corner, holds the cutoff. The filter is a ladder-to-integrator synthesis of a singly terminated LC
prototype. Two fully differential integrators share one op-amp cell, and crossed wires take the
place of sign inversion.

```
              ┌───────────── R1 50k, output feedback (straight) ─────────────┐
              │     ┌── R1 50k, damping (straight) ──┐                       │
              ▼     ▼                                │                       │
 inp, inn ── R1 49k ╳ ──► integrator 1 ──────── v1 ──┴── ╳ R2 100k ──► integrator 2 ──┬── outp, outn
 (1k source)             op-amp 1, 2 trimcaps                       op-amp 2, 2 trimcaps   2 pF each

 inp, inn ── 500k each ── vcm of both op-amps      ╳ : crossed pair of wires
 ibias ── bias ── ib1, ib2                         trim2..trim0 ── all four trimcaps
```

Integrator 1 sums the input (crossed), its own output through the damping resistor and the filter
output (both straight). Integrator 2 integrates V1 (crossed). The common-mode reference of both
op-amps is the input common mode, sensed by two 500 kohm resistors.

## Results

The table gives every row of the specification with its figure from
`signoff run signoff/aaf.toml`, schematic netlists with junction areas and estimated wire loads
(no layout is drawn yet). Each figure is the worst over the corners that its row names. The
offset and CMRR rows take 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Cutoff after trim | 235 to 265 kHz | 250.98 to 253.46 kHz | all corners | schematic |
| Passband peaking (own row) | at most 0.3 dB | 0.024 dB | fast_hot | schematic |
| Offset, 3 sigma, untrimmed | at most 7.5 mV | -3.07 mV | fast_hot | schematic |
| CMRR at 10 kHz, worst sample | at least 45 dB | 73.2 dB | fast_hot | schematic |
| THD, 0.8 Vppd, 20 kHz | at most -60 dBc | -103.8 dBc | slow_cold | schematic |
| Phase margin, op-amp 1 / 2 in the filter | at least 55 deg | 67.5 / 61.7 deg | slow_cold | schematic |
| Phase margin, CM loop 1 / 2 | at least 45 deg | 69.4 / 60.9 deg | slow_cold | schematic |
| Output noise, 1 kHz to 1 MHz | at most 100 uVrms | 62.7 uVrms | typ | schematic |
| Supply power | at most 360 uW | 274.2 uW | typ | schematic |
| Two-tone rejection, 20 kHz against 1 MHz | at least 20 dB | 24.2 dB | slow_cold | schematic |
| Start-up from all nodes at 0 V | at most 50 us | 0.95 us | fast_hot | schematic |
| Model cutoff against the extracted filter | within 3 % | not built | | |
| Stretch: offset at most 4 mV | at most 4 mV | -3.07 mV | fast_hot | schematic |
| Stretch: attenuation at 2 MHz on the model | at least 34 dB | not built | | |

The trim search chose code 3 at typ, 7 at slow_cold and 0 at fast_hot in every testbench. What is
not met or not built yet is listed in `signoff/pending`, which CI prints. The datasheet is
`doc/datasheet.rst`, the review findings and their coverage are in `doc/design_review.rst`, and the
design failures met so far are in `doc/failures.rst`.

## Getting started

The filter is built and simulated at typical by

    make sim

and every test, with the whole sign-off, runs by

    make test

`make test` runs the measurement tests (pytest), then `signoff run` on each configuration in
`signoff/`, then prints `signoff/pending`. `make blocks` runs the op-amp and trim-capacitor
testbenches at each corner, and `make tables` rebuilds the gm/ID tables.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the
testbenches at every corner and sample and judges each figure against the locked limits in
`signoff/aaf.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list. It also needs ngspice 45 with the IHP SG13G2 PDK
under `$PDK_ROOT`, Python 3 with numpy and pytest, and GNU make. `.ci/run` installs the packages that
come from Debian and PyPI and checks that the other tools are present. `doc/plots.py` needs
matplotlib.

## Contents

| Folder | Content |
|---|---|
| `cells/` | hand-written SPICE subcircuits: `opamp`, `bias`, `trimcap`, `aafnet` and the top `aaf` |
| `benches/` | one ngspice testbench per row, the shared fixture, trim search and guard, and the probed top written by `probe_top.py` |
| `aafmeas/` | measurement code: cutoff by interpolation, THD and tone gains by FFT over whole periods, noise shares, offset statistics |
| `sizing/` | `gmid.py` and the gm/ID tables it generates from ngspice sweeps |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `tests/` | pytest tests, their typed-out cases and the planted faults |
| `doc/` | datasheet, design review, failure notes and the curves |
