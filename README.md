# aaf: second-order anti-alias filter for a SAR ADC

`aaf` is a fully differential second-order active-RC low-pass filter with a maximally flat
(Butterworth) 250 kHz cutoff. It sits between a 1 kohm source and the 2 pF sampling capacitor of a
microcontroller's SAR ADC, on IHP SG13G2 (sg13_lv MOS, rppd resistors, cap_cmim capacitors), from
1.08 to 1.32 V and -40 to 85 C. A 3-bit binary-weighted capacitor trim, set once for each process
corner, holds the cutoff. The filter is a ladder-to-integrator synthesis of a singly terminated LC
prototype. Two fully differential integrators share one op-amp cell, and crossed wires take the
place of sign inversion. A Verilog-A model of the filter (`model/aaf.va`) takes its parameters from
the block testbenches at each corner and matches the extracted filter's cutoff within 1.1 %.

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

The table gives every row of the specification, the project's own rows and the stretch rows with
the figure of run `ci-e65ce7f`: `.ci/run` on a clean clone of commit e65ce7f with an empty HOME,
2026-12-24, 1313 s on 8 cores, which ran `signoff run signoff/aaf.toml` and `signoff run
signoff/opamp.toml`, both ending in SIGNOFF PASS. In every filter bench the op-amp is the one
**extracted** from its drawn layout (Magic, capacitance only), and the bias block, the trim
capacitors and the resistor network are **schematic** netlists with junction areas and estimated
wire loads. **model** figures come from the Verilog-A model with the parameters that the model bench
fitted at the same corner in the same run. Each figure is the worst over the four corners (typ,
slow_cold, fast_hot, fast_cold) or over the corners that its row names, and the offset and CMRR
rows take 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| Cutoff after trim | 235 to 265 kHz | 252.14 to 256.56 kHz | all corners | extracted op-amp, `ci-e65ce7f` |
| Passband gain at 1 kHz (own row) | within 0.3 dB | -0.050 dB | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Passband peaking (own row) | at most 0.3 dB | 0.040 dB | fast_hot | extracted op-amp, `ci-e65ce7f` |
| Offset, 3 sigma, untrimmed | within 7.5 mV | 3.36 mV | fast_hot | extracted op-amp, `ci-e65ce7f` |
| CMRR at 10 kHz, worst sample | at least 45 dB | 75.4 dB | slow_cold | extracted op-amp, `ci-e65ce7f` |
| THD, 0.8 Vppd, 20 kHz | at most -60 dBc | -103.4 dBc | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Phase margin, op-amp 1 loop | at least 55 deg | 77.3 deg | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Phase margin, op-amp 2 loop | at least 55 deg | 65.8 deg | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Phase margin, CM loop 1 | at least 45 deg | 62.3 deg | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Phase margin, CM loop 2 | at least 45 deg | 55.9 deg | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Phase margin, op-amp 2 loop, sampling capacitor open (own row) | at least 55 deg | 75.9 deg | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Phase margin, CM loop 2, sampling capacitor open (own row) | at least 45 deg | 62.3 deg | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Downward gain margin, CM loop 1 (own row) | at least 20 dB | 35.6 dB | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Downward gain margin, CM loop 2 (own row) | at least 20 dB | 37.8 dB | slow_cold | extracted op-amp, `ci-e65ce7f` |
| Output noise, 1 kHz to 1 MHz | at most 100 uVrms | 62.9 uVrms | typ | extracted op-amp, `ci-e65ce7f` |
| Supply power | at most 360 uW | 261.9 uW | typ | extracted op-amp, `ci-e65ce7f` |
| Two-tone rejection, 20 kHz against 1 MHz | at least 20 dB | 24.23 dB | fast_cold | extracted op-amp, `ci-e65ce7f` |
| Start-up from all nodes at 0 V | at most 50 us | 0.92 us | fast_hot | extracted op-amp, `ci-e65ce7f` |
| Start-up, fast devices at 1.08 V (own row) | at most 50 us | 0.91 us | fast_hot | extracted op-amp, `ci-e65ce7f` |
| Model cutoff against the extracted filter | within 3 % | -1.06 % | fast_hot | model against extracted op-amp, `ci-e65ce7f` |
| Model cutoff at the searched code (own row) | 235 to 265 kHz | 249.47 to 254.58 kHz | all corners | model, `ci-e65ce7f` |
| Op-amp phase margin, loaded as op-amp 1 (`signoff/opamp.toml`) | at least 55 deg | 78.4 deg | slow_cold | extracted, `ci-e65ce7f` |
| LU.b tie distance (own rule script) | at most 20 um | 10.95 um | drawn cell | layout, `ci-e65ce7f` |
| Gaps beside wide metal (own rule script) | 0 | 0 | drawn cell | layout, `ci-e65ce7f` |
| Stretch: offset at most 4 mV | within 4 mV | 3.36 mV | fast_hot | extracted op-amp, `ci-e65ce7f` |
| Stretch: attenuation at 2 MHz on the model | at least 34 dB | 36.35 dB | fast_cold | model, `ci-e65ce7f` |
| Stretch: op-amp input offset sigma | at most 0.38 mV | 0.393 mV (missed) | typ | extracted op-amp, `ci-e65ce7f` |
| Stretch: supply current, bias block and op-amps | at most 225 uA | 230.4 uA (missed) | fast_hot | extracted op-amp, `ci-e65ce7f` |

The trim search chose code 3 at typ, 7 at slow_cold and 0 at fast_hot and fast_cold in every
testbench. The planted faults (damping resistors crossed, R2 halved and recentred, bit 2 of the trim
driven by trim1, and one Miller capacitor's top via drawn on the other side of the layout) were each
caught in the same run. Two stretch rows are missed and stand in `signoff/pending` with the bias
block's cascode margin, each with its figure and reason. The datasheet is `doc/datasheet.rst`, the
review findings and their coverage are in `doc/design_review.rst`, the corner crossings are in
`doc/crossings.md`, the long records are in `doc/thd_sweep.md`, `doc/trim_table.md`,
`doc/model_spectra.md` and `doc/model_offset.md`, and the design failures met are in
`doc/failures.rst`.

## Getting started

The op-amp's layout is drawn into `build/gds/opamp.gds`, the Verilog-A model is compiled into
`build/model/aaf.osdi` (neither is committed), and the filter is simulated at typical, with the
extracted op-amp, by

    make sim

and every test, with the whole sign-off, runs by

    make test

`make test` runs the measurement and layout-rule tests (pytest), then `signoff run` on each
configuration in `signoff/` (`aaf.toml` for the filter, `opamp.toml` for the drawn op-amp), then
prints `signoff/pending`. Outside CI, `make blocks` runs the op-amp and trim-capacitor testbenches
at each corner, `make survey` prints each device's saturation margin at every corner on the
schematic, `make crossings` runs the shortest bench of each block at the crossed corners of
`doc/crossings.md`, `make icmr` sweeps the input common-mode range at slow_cold and fast_hot,
`make thd-sweep` records THD against output amplitude and tone at slow_cold in
`doc/thd_sweep.md`, `make trim-table` gives the model's cutoff at every code, corner and
temperature in `doc/trim_table.md`, `make model-spectra` and `make model-offset` compare the
Verilog-A model's stopband, noise and offset with the transistors at typ in `doc/model_spectra.md`
and `doc/model_offset.md`, `make layout-png` draws the layout figure, and `make tables` rebuilds
the gm/ID tables.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the
testbenches at every corner and sample, runs DRC, LVS and extraction on the drawn op-amp, and judges
each figure against the locked limits in `signoff/aaf.limits.toml` and `signoff/opamp.limits.toml`.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list. It also needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, OpenVAF
for the model, KLayout with its Python (`$PYTHON_EXE`) for the kit's PCells, Magic and Netgen,
Python 3 with numpy, gdstk and pytest, and GNU make. `.ci/run` installs the packages that come from
Debian and PyPI and checks that the other tools are present. `doc/plots.py` and the model records
need matplotlib.

## Contents

| Folder | Content |
|---|---|
| `cells/` | hand-written SPICE subcircuits: `opamp`, `bias`, `trimcap`, `aafnet` and the top `aaf` |
| `model/` | `aaf.va`, the Verilog-A model of the filter for OpenVAF |
| `layout/` | `devices.py` (the kit's PCells, one at a time), `opamp.py` (placement and wiring by hand-written coordinates), `rules.py` (LU.b and wide-metal spacing figures), `png.py` |
| `benches/` | one ngspice testbench per row, the shared fixture, trim search and guard, the probed top written by `probe_top.py`, the model bench with its resistor and model decks, and the design aids (survey, crossings, input common-mode range, THD sweep, trim table, model records) |
| `aafmeas/` | measurement code: cutoff by interpolation, THD and tone gains by FFT over whole periods, loop margins, noise shares, offset statistics, common-mode range |
| `sizing/` | `gmid.py` and the gm/ID tables it generates from ngspice sweeps |
| `signoff/` | the configurations, the locked limits copies and the pending list |
| `tests/` | pytest tests, their typed-out cases and the planted faults |
| `doc/` | datasheet, design review, crossings, THD sweep, trim table and model records, failure notes, the curves and the scripts that draw them |
