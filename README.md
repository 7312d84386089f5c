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

The table gives every row of the specification with its figure from the run named `ci-9cd10f9`:
`.ci/run` on a clean clone of commit 9cd10f9 with an empty HOME, 2026-12-24, 1557 s on 8 cores,
which ran `signoff run signoff/aaf.toml` and `signoff run signoff/opamp.toml`. In every filter
bench the op-amp is the one **extracted** from its drawn layout (Magic, capacitance only); the bias
block, the trim capacitors and the resistor network are **schematic** netlists with junction areas
and estimated wire loads. Each figure is the worst over the four corners (typ, slow_cold, fast_hot,
fast_cold) or over the corners that its row names. The offset and CMRR rows take 30 fixed-seed
mismatch samples at each corner.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Cutoff after trim | 235 to 265 kHz | 252.14 to 256.56 kHz | all corners | extracted op-amp |
| Passband gain at 1 kHz (own row) | within 0.3 dB | -0.050 dB | slow_cold | extracted op-amp |
| Passband peaking (own row) | at most 0.3 dB | 0.040 dB | fast_hot | extracted op-amp |
| Offset, 3 sigma, untrimmed | within 7.5 mV | 3.36 mV | fast_hot | extracted op-amp |
| CMRR at 10 kHz, worst sample | at least 45 dB | 75.4 dB | slow_cold | extracted op-amp |
| THD, 0.8 Vppd, 20 kHz | at most -60 dBc | -103.4 dBc | slow_cold | extracted op-amp |
| Phase margin, op-amp 1 / 2 in the filter | at least 55 deg | 77.3 / 65.8 deg | slow_cold | extracted op-amp |
| Phase margin, CM loop 1 / 2 | at least 45 deg | 62.3 / 55.9 deg | slow_cold | extracted op-amp |
| Phase margin, op-amp 2 / CM loop 2, sampling capacitor open (own rows) | 55 / 45 deg | 75.9 / 62.3 deg | slow_cold | extracted op-amp |
| Downward gain margin, CM loop 1 / 2 (own rows) | at least 20 dB | 35.6 / 37.8 dB | slow_cold | extracted op-amp |
| Output noise, 1 kHz to 1 MHz | at most 100 uVrms | 62.9 uVrms | typ | extracted op-amp |
| Supply power | at most 360 uW | 261.9 uW | typ | extracted op-amp |
| Two-tone rejection, 20 kHz against 1 MHz | at least 20 dB | 24.2 dB | fast_cold | extracted op-amp |
| Start-up from all nodes at 0 V | at most 50 us | 0.92 us | fast_hot | extracted op-amp |
| Start-up, fast devices at 1.08 V (own row) | at most 50 us | 0.91 us | fast_hot | extracted op-amp |
| Op-amp phase margin, loaded as op-amp 1 (`signoff/opamp.toml`) | at least 55 deg | 78.4 deg | slow_cold | extracted |
| Op-amp DRC, LVS (`signoff/opamp.toml`) | zero errors, match | passed | | layout |
| LU.b tie distance (own rule script) | at most 20 um | 10.95 um | | layout |
| Gaps beside wide metal (own rule script) | 0 | 0 | | layout |
| Model cutoff against the extracted filter | within 3 % | not built | | |
| Stretch: offset at most 4 mV | within 4 mV | 3.36 mV | fast_hot | extracted op-amp |
| Stretch: op-amp input offset sigma | at most 0.38 mV | 0.393 mV (missed) | typ | extracted op-amp |
| Stretch: attenuation at 2 MHz on the model | at least 34 dB | not built | | |

The trim search chose code 3 at typ, 7 at slow_cold and 0 at fast_hot and fast_cold in every
testbench. `signoff run signoff/aaf.toml` ends in SIGNOFF OPEN (only the model cutoff, which is
not built, fails) and `signoff run signoff/opamp.toml` in SIGNOFF PASS. What is not met or not
built yet is listed in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`,
the review findings and their coverage are in `doc/design_review.rst`, the corner crossings are in
`doc/crossings.md`, THD against amplitude and tone is in `doc/thd_sweep.md`, and the design
failures met so far are in `doc/failures.rst`.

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
