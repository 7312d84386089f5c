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
plus sign. The states are scaled (V1 at 0.39, V2 at 1.28 and V3 at 1.67 of the output) to even out
the conductance at the summing nodes, every resistor is a whole number of one 1.86 kohm rppd unit,
and a few units in each branch correct for the op-amps' gain-bandwidth and the network's wiring.
`sizing/ladder.py` computes the network and writes `cells/aafnet4.spice`. The resistors are scaled so
that the passive corners need the two end codes, code 3 serving the typical filter.

## Results

The first table gives every row of `signoff/aaf.toml` and of the block configurations with the
figures of run `ci-a92f6bd` (`.ci/run` on a clean clone of a92f6bd in a fresh virtual environment with
an empty HOME, 2026-12-24, 1346 s on 8 cores, every configuration ending in SIGNOFF PASS). The
circuit of aaf has not changed since. Run `ci-857b383` (`.ci/run` on a clean clone of 857b383,
2026-12-25) repeated it: aaf and the six block configurations ended in SIGNOFF PASS with the same
figures, but for CMRR, whose bench now stays at code 3 (72.93 dB at slow_cold). **extracted** means
that every leaf block in the bench is the netlist that Magic extracted from its drawn layout,
capacitance only, with estimated loads for the wires between the blocks. **model** figures come from
the Verilog-A model with the parameters that the model bench fitted at the same corner in the same
run, and **layout** figures from the project's rule script on the drawn cell. Each figure is the
worst over the four corners (typ, slow_cold, fast_hot, fast_cold) or over the corners that its row
names, and the offset and CMRR rows take 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| Cutoff after trim | 235 to 265 kHz | 239.78 to 256.04 kHz | all corners | extracted, `ci-a92f6bd` |
| Passband gain at 1 kHz (own row) | within 0.3 dB | -0.050 dB | slow_cold | extracted, `ci-a92f6bd` |
| Passband peaking (own row) | at most 0.3 dB | 0.002 dB | fast_hot | extracted, `ci-a92f6bd` |
| Q fitted from 1 kHz to 1 MHz (own row) | 0.6930 to 0.7212 | 0.7004 to 0.7123 | all corners | extracted, `ci-a92f6bd` |
| Offset, 3 sigma, untrimmed | within 7.5 mV | 3.23 mV | fast_hot | extracted, `ci-a92f6bd` |
| CMRR at 10 kHz, worst sample | at least 45 dB | 72.93 dB | slow_cold | extracted, `ci-857b383` |
| THD, 0.8 Vppd, 20 kHz | at most -60 dBc | -103.4 dBc | slow_cold | extracted, `ci-a92f6bd` |
| Phase margin, op-amp 1 loop | at least 55 deg | 73.5 deg | slow_cold | extracted, `ci-a92f6bd` |
| Phase margin, op-amp 2 loop | at least 55 deg | 62.2 deg | slow_cold | extracted, `ci-a92f6bd` |
| Phase margin, CM loop 1 | at least 45 deg | 60.0 deg | slow_cold | extracted, `ci-a92f6bd` |
| Phase margin, CM loop 2 | at least 45 deg | 53.8 deg | slow_cold | extracted, `ci-a92f6bd` |
| Phase margin, op-amp 2 loop, sampling capacitor open (own row) | at least 55 deg | 72.4 deg | slow_cold | extracted, `ci-a92f6bd` |
| Phase margin, CM loop 2, sampling capacitor open (own row) | at least 45 deg | 60.1 deg | slow_cold | extracted, `ci-a92f6bd` |
| Gain margin, op-amp 1 loop, capacitor on and open (own row) | at least 10 dB | 11.29 dB | fast_cold, open | extracted, `ci-a92f6bd` |
| Gain margin, op-amp 2 loop, capacitor on and open (own row) | at least 10 dB | 10.94 dB | fast_cold, open | extracted, `ci-a92f6bd` |
| Gain margin, CM loop 1, capacitor on and open (own row) | at least 10 dB | 23.2 dB | fast_cold, open | extracted, `ci-a92f6bd` |
| Gain margin, CM loop 2, capacitor on and open (own row) | at least 10 dB | 18.7 dB | slow_cold | extracted, `ci-a92f6bd` |
| Downward gain margin, CM loop 1 (own row) | at least 20 dB | 35.4 dB | slow_cold | extracted, `ci-a92f6bd` |
| Downward gain margin, CM loop 2 (own row) | at least 20 dB | 38.4 dB | slow_cold | extracted, `ci-a92f6bd` |
| Loops that cross 0 dB more than once, filter and op-amp bench (own rows) | none | none | all corners | extracted, `ci-a92f6bd` |
| Output noise, 1 kHz to 1 MHz | at most 100 uVrms | 64.1 uVrms | typ | extracted, `ci-a92f6bd` |
| Supply power | at most 360 uW | 266.9 uW | typ | extracted, `ci-a92f6bd` |
| Two-tone rejection, 20 kHz against 1 MHz | at least 20 dB | 23.59 dB | slow_cold | extracted, `ci-a92f6bd` |
| Start-up from all nodes at 0 V | at most 50 us | 0.94 us | fast_hot | extracted, `ci-a92f6bd` |
| Start-up, fast devices at 1.08 V (own row) | at most 50 us | 0.94 us | fast_hot | extracted, `ci-a92f6bd` |
| Cutoff with the trim pins open (own row) | 235 to 265 kHz | 241.09 kHz | typ | extracted, `ci-a92f6bd` |
| Peaking with the trim pins open (own row) | at most 0.3 dB | 0.000 dB | all corners | extracted, `ci-a92f6bd` |
| Supply current added by open trim pins (own row) | at most 1 uA | 0.002 uA | fast_hot | extracted, `ci-a92f6bd` |
| Trim pin pull against a driven pin (own row) | at most 50 nA | 38.5 nA | slow_cold | extracted, `ci-a92f6bd` |
| Model cutoff against the extracted filter | within 3 % | -1.11 % | fast_hot | model against extracted, `ci-a92f6bd` |
| Model cutoff at the searched code (own row) | 235 to 265 kHz | 237.13 to 253.83 kHz | all corners | model, `ci-a92f6bd` |
| Op-amp phase margin, loaded as op-amp 1 (`opamp.toml`) | at least 55 deg | 75.5 deg | slow_cold | extracted, `ci-a92f6bd` |
| Op-amp gain margin, loaded as op-amp 1 (`opamp.toml`, own row) | at least 10 dB | 11.51 dB | fast_cold | extracted, `ci-a92f6bd` |
| Bias output currents against 5 uA (`bias.toml`, own row) | within 5 % | 0.95 % | fast_hot | extracted, `ci-a92f6bd` |
| Trim step against the mean step (`trimcap.toml`, own row) | within 10 % | 1.82 % | slow_cold | extracted, `ci-a92f6bd` |
| R2 and damping resistor over the feedback resistor (`aafnet.toml`, own rows) | within 0.5 % of 2 and 0.962 | 0.0016 % | slow_cold | extracted, `ci-a92f6bd` |
| LU.b tie distance, op-amp, bias, trimcap (own rule script) | at most 20 um | 10.95, 3.08, 5.00 um | drawn cells | layout, `ci-a92f6bd` |
| N+ areas in the passive network (own rule script) | none | none | drawn cell | layout, `ci-a92f6bd` |
| Gaps beside wide metal, every block (own rule script) | none | none | drawn cells | layout, `ci-a92f6bd` |
| Stretch: offset at most 4 mV | within 4 mV | 3.23 mV | fast_hot | extracted, `ci-a92f6bd` |
| Stretch: attenuation at 2 MHz on the model | at least 34 dB | 35.71 dB | slow_cold | model, `ci-a92f6bd` |
| Stretch: op-amp input offset sigma, in the drawn network and alone | at most 0.38 mV | 0.323 and 0.309 mV | typ | extracted, `ci-a92f6bd` |
| Stretch: op-amp input noise at 100 kHz | at most 20 nV/rtHz | 18.0 nV/rtHz | fast_hot | extracted, `ci-a92f6bd` |
| Stretch: op-amp loop crossover in integrator 1 | at least 10 MHz | 10.12 MHz | fast_hot | extracted, `ci-a92f6bd` |
| Stretch: op-amp phase margin in integrator 1 | at least 62 deg | 74.5 deg | slow_cold | extracted, `ci-a92f6bd` |
| Stretch: loop gain of integrator 2 at 20 kHz | at least 35 dB | 35.45 dB | fast_hot | extracted, `ci-a92f6bd` |
| Stretch: 4 Cu trim switch at 1.08 and 1.32 V | at most 2100 ohm | 1356 ohm | slow_cold, 1.08 V | extracted, `ci-a92f6bd` |
| Stretch: noise shares of op-amp 1 and op-amp 2 | at most 38 uVrms each | 29.1 and 21.3 uVrms | typ | extracted, `ci-a92f6bd` |
| Stretch: resistor share of the output noise | at most 52 uVrms | 52.98 uVrms (missed) | typ | extracted, `ci-a92f6bd` |
| Stretch: supply current, bias block and op-amps | at most 225 uA | 233.1 uA (missed) | fast_hot | extracted, `ci-a92f6bd` |

The second table is `aaf4`, from the bench logs of run `ci-857b383`, whose aaf4 configuration did
not finish: its loop-gain benches at typ, slow_cold and fast_hot (both sampling loads) lost their
operating point and were stopped, so those rows were read at fast_cold alone, and its planted fault
was not reached. The op-amp, trim capacitors, bias4 and aafnet4 are extracted; aaf4's network is
simulated with its couplings below 1 fF moved to ground. With node sets on the probed top's op-amp
outputs (commit 06a362a), `signoff sim signoff/aaf4.toml stability --corner typ,slow_cold,fast_hot`
(run `sim-st4-06a362a`, outside CI) met every loop row at those corners: phase margins at least
57.75 deg (op-amp 4) and 51.26 deg (CM loop 4), both at slow_cold with the sampling capacitor on,
gain margins at least 16.61 dB and downward gain margins at least 33.62 dB. The offset row is given as the range of
the 120 samples, since the run wrote no 3 sigma figure. The row butterworth_2fc reads +0.312 dB at
slow_cold against 0.3 dB and stands in `signoff/pending`.

| Row | Limit | aaf4 | Where | Source and run |
|---|---|---|---|---|
| Cutoff after trim | 235 to 265 kHz | 249.85 to 254.50 kHz | fast_cold, fast_hot, slow_cold, typ | extracted, `ci-857b383` |
| Output offset, mean -/+ 3 sigma, 30 samples | -7.5 to 7.5 mV | samples -2.497 to 1.911 mV | 30 samples a corner | extracted, `ci-857b383` |
| CMRR at 10 kHz, worst of 30 samples | at least 45 dB | 73.50 dB | fast_hot sample 10 | extracted, `ci-857b383` |
| THD, 0.8 Vppd at 20 kHz | at most -60 dBc | -76.02 dBc | slow_cold | extracted, `ci-857b383` |
| Phase margin, op-amp 1 loop | at least 55 deg | 81.70 deg | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Phase margin, op-amp 2 loop | at least 55 deg | 82.22 deg | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Phase margin, CM loop 1 | at least 45 deg | 64.83 deg | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Phase margin, CM loop 2 | at least 45 deg | 64.37 deg | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Phase margin, op-amp 3 loop | at least 55 deg | 81.07 deg | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Phase margin, op-amp 4 loop | at least 55 deg | 69.69 deg | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Phase margin, CM loop 3 | at least 45 deg | 64.39 deg | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Phase margin, CM loop 4 | at least 45 deg | 58.77 deg | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Output noise, 1 kHz to 1 MHz | at most 100 uV | 73.97 uV | typ | extracted, `ci-857b383` |
| Supply power | at most 360 uW | 347.47 uW | typ | extracted, `ci-857b383` |
| Two-tone rejection, 20 kHz less 1 MHz, at typ | at least 20 dB | 47.54 dB | typ | extracted, `ci-857b383` |
| Two-tone rejection, 20 kHz less 1 MHz | at least 20 dB | 47.06 dB | slow_cold | extracted, `ci-857b383` |
| Start-up settling | at most 50 us | 1.033 us | fast_hot | extracted, `ci-857b383` |
| Model cutoff against the extracted filter | -3 to 3 % | -1.642 to -0.950 % | fast_cold, fast_hot, slow_cold, typ | model against extracted, `ci-857b383` |
| Stretch: Output offset within 4 mV | -4 to 4 mV | samples -2.497 to 1.911 mV | 30 samples a corner | extracted, `ci-857b383` |
| Stretch: Attenuation at 2 MHz on the model | at least 34 dB | 71.58 dB | slow_cold | model, `ci-857b383` |
| Passband peaking (own row) | at most 0.3 dB | 0.236 dB | fast_hot | extracted, `ci-857b383` |
| Passband gain at 1 kHz (own row) | -0.3 to 0.3 dB | -0.0861 to -0.0227 dB | fast_cold, fast_hot, slow_cold, typ | extracted, `ci-857b383` |
| Response less fourth-order Butterworth at 0.5 fc (own row) | -0.3 to 0.3 dB | 0.101 to 0.209 dB | fast_cold, fast_hot, slow_cold, typ | extracted, `ci-857b383` |
| Response less fourth-order Butterworth at fc (own row) | -0.3 to 0.3 dB | 0.0103 to 0.0103 dB | fast_cold, fast_hot, slow_cold, typ | extracted, `ci-857b383` |
| Response less fourth-order Butterworth at 2 fc (own row) | -0.3 to 0.3 dB | -0.234 to 0.312 dB (missed) | fast_cold, fast_hot, slow_cold, typ | extracted, `ci-857b383` |
| Attenuation at 2 MHz (own row) | at least 65 dB | 70.13 dB | slow_cold | extracted, `ci-857b383` |
| Model cutoff at the searched code (own row) | 235 to 265 kHz | 245.75 to 252.05 kHz | fast_cold, fast_hot, slow_cold, typ | model, `ci-857b383` |
| Phase margin, op-amp 4 loop, sampling capacitor open (own row) | at least 55 deg | 79.82 deg | fast_cold_cload_0; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Phase margin, CM loop 4, sampling capacitor open (own row) | at least 45 deg | 64.52 deg | fast_cold_cload_0; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Downward gain margin, CM loop 1 (own row) | at least 20 dB | 34.99 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Downward gain margin, CM loop 2 (own row) | at least 20 dB | 54.01 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Downward gain margin, CM loop 3 (own row) | at least 20 dB | 103.19 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Downward gain margin, CM loop 4 (own row) | at least 20 dB | 35.83 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, op-amp 1 loop (own row) | at least 10 dB | 16.08 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, op-amp 2 loop (own row) | at least 10 dB | 15.97 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, op-amp 3 loop (own row) | at least 10 dB | 16.00 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, op-amp 4 loop (own row) | at least 10 dB | 19.27 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, op-amp 4 loop, sampling capacitor open (own row) | at least 10 dB | 15.78 dB | fast_cold_cload_0; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, CM loop 1 (own row) | at least 10 dB | 25.52 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, CM loop 2 (own row) | at least 10 dB | 25.82 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, CM loop 3 (own row) | at least 10 dB | 25.58 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, CM loop 4 (own row) | at least 10 dB | 20.76 dB | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Gain margin, CM loop 4, sampling capacitor open (own row) | at least 10 dB | 24.99 dB | fast_cold_cload_0; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Loops that cross 0 dB more than once (own row) | at most 0 | 0 | fast_cold; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Loops that cross 0 dB more than once, sampling capacitor open (own row) | at most 0 | 0 | fast_cold_cload_0; not finished at typ, slow_cold, fast_hot | extracted, `ci-857b383` |
| Cutoff with the trim pins open (own row) | 235 to 265 kHz | 251.08 to 251.08 kHz | typ | extracted, `ci-857b383` |
| Peaking with the trim pins open (own row) | at most 0.3 dB | 0.164 dB | slow_cold | extracted, `ci-857b383` |
| Supply current added by open trim pins (own row) | at most 1 uA | 0.0098 uA | fast_hot | extracted, `ci-857b383` |
| Trim pin pull against a driven pin (own row) | at most 50 nA | 38.49 nA | slow_cold | extracted, `ci-857b383` |
| Stretch: Output noise of the resistors | at most 75 uV | 60.85 uV | typ | extracted, `ci-857b383` |
| Stretch: Output noise of the four op-amps | at most 60 uV | 42.05 uV | typ | extracted, `ci-857b383` |

The trim search chose code 2 at typ, 6 at slow_cold and 0 at fast_hot and fast_cold in every trimmed
testbench of aaf, and code 3, 7, 0 and 0 in those of aaf4. The planted faults of the filter (damping resistors drawn crossed, R2 drawn as one unit
and the capacitor unit enlarged, the bit 2 driver drawn on trim1) and of the blocks (one Miller
capacitor's top via on the other side of the op-amp, one trim unit's plate on the wrong group) are
patches to the layout scripts, and each was caught in the same run. Two stretch rows are missed and
stand in `signoff/pending` with their figures and reasons, beside the trim range, which leaves the
wcs corners at the end code 4 % under 250 kHz (a design target, no row), and the aaf4 row
butterworth_2fc. The datasheet is `doc/datasheet.rst`, the review findings and their coverage
are in `doc/design_review.rst`, the design failures met are in `doc/failures.rst`, and the records
are in `doc/crossings.md` (run on the earlier circuit, before the blocks were drawn),
`doc/thd_sweep.md`, `doc/trim_table.md`, `doc/model_spectra.md`, `doc/model_offset.md` and
`doc/usage_notes.md`.

## Getting started

The six leaf blocks are drawn into `build/gds/` (`make gds`, or `make gds-opamp`, `gds-bias`,
`gds-bias4`, `gds-trimcap`, `gds-aafnet`, `gds-aafnet4` for one), the Verilog-A models are compiled
into `build/model/` (neither is committed), `make extract-aafnet4` writes the extraction of aafnet4
that the aaf4 benches simulate, and both filters are simulated at typical, with the extracted blocks, by

    make sim

and every test, with the whole sign-off, runs by

    make test

`make test` runs the measurement and layout-rule tests (pytest), then `signoff run` on each
configuration in `signoff/` (`aaf.toml` and `aaf4.toml` for the filters, at the same time on five
and three cores, and `opamp.toml`, `bias.toml`, `bias4.toml`, `trimcap.toml`, `aafnet.toml` and
`aafnet4.toml` for the drawn blocks, beside them on one core each), then prints `signoff/pending`.
`sizing/ladder.py` prints aaf4's network, its ideal response and its noise, swing and
gain-bandwidth budgets, and `--netlist` writes `cells/aafnet4.spice`.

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
| `cells/` | hand-written SPICE subcircuits: `opamp`, `bias`, `bias4`, `trimcap`, `aafnet` and the tops `aaf` and `aaf4`; `aafnet4.spice` is written by `sizing/ladder.py` |
| `model/` | `aaf.va` and `aaf4.va`, the Verilog-A models of the filters for OpenVAF |
| `layout/` | `devices.py` (the kit's PCells, one block at a time), `draw.py` (the shared drawing steps), `opamp.py`, `bias.py` (and `bias4.py`, its second size), `trimcap.py`, `aafnet.py` (placement and wiring by hand-written coordinates), `aafnet4.py` (rows of units from the generated netlist), `ground_couplings.py` (the aafnet4 extraction with its sub-femtofarad couplings grounded), `rules.py` (LU.b and wide-metal spacing figures), `png.py` |
| `benches/` | the ngspice decks and command benches that signoff runs: one testbench per row, the block benches, the shared fixture (with `aaf.inc` or `aaf4.inc`, which each configuration includes, setting the filter's order), trim search and guard, the probed tops written by `probe_top.py`, the model bench with its decks, and the decks of the design aids with their configurations `aids.toml` and `usage.toml` |
| `records/` | the drivers of the long records (survey, crossings, THD sweep, trim table, model records, usage notes) |
| `aafmeas/` | measurement code: cutoff by interpolation and the second-order fit, THD and tone gains by FFT over whole periods, loop margins, noise shares, offset statistics, common-mode range |
| `sizing/` | `gmid.py` and the gm/ID tables it generates from ngspice sweeps; `ladder.py`, the aaf4 network from the LC ladder |
| `signoff/` | the configurations, the locked limits copies and the pending list |
| `tests/` | pytest tests, their typed-out cases and the planted faults |
| `doc/` | datasheet, design review, crossings, THD sweep, trim table, model and usage records, failure notes, the curves and the scripts that draw them |
