.. ==============================================================================
.. datasheet.rst              Anti-alias filter datasheet
.. ==============================================================================

=====================================================
aaf and aaf4: 250 kHz anti-alias filters, SG13G2
=====================================================

1. Description
==============

The ``aaf`` block is a fully differential second-order Butterworth low-pass filter for the input of
a SAR ADC. Its fourth-order version, ``aaf4``, with the same pins, conditions and trim, is described
in section 13; sections 1 to 12 describe ``aaf``. It is a ladder-to-integrator synthesis of a singly terminated LC low-pass, with the
source resistance of 1 kohm as part of the termination. Two active-RC integrators realise the state
equations

.. code-block:: text

   V1 = (Vi - V1 - V2) / (s tau1)      tau1 = R1 C1 = 450.2 ns
   V2 =  V1            / (s tau2)      tau2 = R2 C2 = 900.3 ns

with R1 = 50 kohm (49 kohm on chip plus the source), R2 = 100 kohm and C1 = C2 = 9.0 pF at the
centre code. The damping term of integrator 1 takes 48.1 kohm in place of R1, 3.8 % low, because the
op-amps' finite gain-bandwidth and excess phase and the summing-node capacitance raise Q; the drawn
filter then reads Q = 0.7071 in the middle of its corners (design failure notes, 1.19). Each
integrator uses the same two-stage Miller op-amp with an NMOS input pair and continuous-time
common-mode feedback. A 3-bit binary-weighted cap_cmim bank in each of the four integrating
capacitors scales every capacitor together, so the response stays Butterworth while the cutoff
moves. The code is chosen for each process corner at 27 C and 1.2 V and then held over supply and
temperature.

.. code-block:: text

                 +------------- R1 50k, output feedback (straight) -------------+
                 |     +- Rd 48.1k, damping (straight) -+                       |
                 v     v                                |                       |
   inp, inn -- R1 49k x --> integrator 1 -------- v1 ---+--- x R2 100k --> integrator 2 --+-- outp, outn
   (1k source)            op-amp 1, 2 trimcaps                      op-amp 2, 2 trimcaps   2 pF each

   inp, inn -- 500k each -- vcm of both op-amps         x : crossed pair of wires
   ibias -- bias -- ib1, ib2                            trim2..trim0 -- all four trimcaps

Every figure in this datasheet is tagged with its source and names the run that made it.
**extracted** means that all four leaf blocks in the bench (the op-amp, the bias block, the trim
capacitors and the resistor network) are the netlists that Magic extracted from their drawn layouts
(capacitance only). The wires between the blocks are not drawn, and the top cell keeps estimated
loads for them (``cparasitic``).
**schematic** means that every cell is a schematic netlist, and **model** that the figure comes from
the Verilog-A model with the parameters fitted at the same corner.

The runs named here are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - What ran
   * - ``ci-b88a4c2``
     - ``.ci/run`` on a clean clone of commit b88a4c2 in a fresh virtual environment with an empty
       HOME, 2026-12-25, 1171 s on 8 cores: ``signoff run`` of ``signoff/aaf.toml`` (SIGNOFF PASS)
       and ``signoff/aaf4.toml`` (SIGNOFF OPEN, only butterworth_shape missed), and of the six block
       configurations (each SIGNOFF PASS), every planted fault caught
   * - ``ci-bf3aae0``
     - ``.ci/run`` on a clean clone of commit bf3aae0, 2026-12-25, green, with aaf4's earlier network
       whose V2 and V3 swung above the output (quoted for aaf4's THD before the state scaling)
   * - ``crossings4-b88a4c2``, ``psrr-b88a4c2``, ``startup-mismatch-b88a4c2``, ``power-b88a4c2``
     - ``make crossings4``, ``make psrr`` and ``make startup-mismatch`` (the signoff sim commands
       that they run) and ``signoff sim`` of the power bench at the four corners, on tree b88a4c2,
       extracted blocks
   * - ``ci-a92f6bd``
     - ``.ci/run`` on a clean clone of commit a92f6bd in a fresh virtual environment with an empty
       HOME, 2026-12-24, 1346 s on 8 cores with design-aid runs beside it: ``signoff run`` of
       ``signoff/aaf.toml`` (SIGNOFF PASS, 33 of 33 rows and 3 of 3 faults) and of
       ``signoff/opamp.toml``, ``signoff/bias.toml``, ``signoff/trimcap.toml`` and
       ``signoff/aafnet.toml`` (each SIGNOFF PASS)
   * - ``survey-a92f6bd``
     - ``make survey`` on tree a92f6bd, schematic, 56 s
   * - ``icmr-a92f6bd``
     - ``make icmr`` on tree a92f6bd, extracted blocks
   * - ``thd-sweep-29bf352``
     - ``make thd-sweep`` on tree 29bf352, extracted blocks (THD sweep record)
   * - ``model-spectra-29bf352-dirty``
     - ``make model-spectra`` on tree 29bf352 with the THD sweep record just written, model and
       extracted blocks at typ (model spectra record)
   * - ``trim-table-29bf352``
     - ``make trim-table`` on tree 29bf352, model and extracted blocks, 346 s (trim table record)
   * - ``model-offset-29bf352``
     - ``make model-offset`` on tree 29bf352, 1,000 model samples and 30 transistor samples at typ,
       329 s (model offset record)
   * - ``usage-notes-1e1c2e8-dirty``
     - ``make usage-notes`` on tree 1e1c2e8 with the changes of a92f6bd not yet committed, the
       same circuit as a92f6bd, extracted blocks, 1282 s (usage notes record)
   * - ``ci-e65ce7f``
     - ``.ci/run`` on a clean clone of commit e65ce7f with an empty HOME, 2026-12-24, 1313 s on 8
       cores, with only the op-amp drawn
   * - ``budget-4a5935c``
     - ``signoff sim signoff/aaf.toml cutoff`` on tree 4a5935c at typ with ``--at vdd=1.08,1.32``
       and ``--at temp=-40,85``, and with ``--schematic`` at all four corners
   * - ``crossings-8caf139``
     - ``make crossings`` on tree 8caf139, extracted op-amp, 1821 s (crossings record)

Run ``ci-b88a4c2`` and the design aids on tree b88a4c2 are of the present circuit of both filters;
``ci-bf3aae0`` has the present aaf and aaf4's earlier network. The runs of trees a92f6bd, 29bf352
and 1e1c2e8 have aaf with all four leaf blocks drawn, before a later change of the bias block's
layout script (design review, U7), and are quoted as records of aaf. The last three ran
on the earlier circuit, in which only the op-amp was drawn, the nulling resistor was 4.2 kohm, the
damping resistor 50 kohm and the bias block had no separate cascode bias branch. Their figures are
kept as design records and are marked as such where they are quoted.

2. Pins
=======

The pins of the top cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input at a common mode of 0.6 V, from a 1 kohm source
   * - outp, outn
     - output
     - differential output at a common mode equal to the input's, for a 2 pF load on each pin
   * - ibias
     - input
     - 5 uA sunk by the block from a source at vdd
   * - trim2, trim1, trim0
     - input
     - static cutoff code, CMOS levels, trim2 the MSB. Each pin has a weak pull (34 to 38 nA
       against a driven pin) to code 3, the centre code, so that an open pin has a defined level
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

3. Conditions and corners
=========================

The sign-off corners are given in the table below; the input common mode is 0.6 V, the source
1 kohm on each side, the load 2 pF on each output and the bias current 5 uA. Every testbench but
the untrimmed offset bench first runs the trim search at 27 C and 1.2 V on the corner's models and
then returns to the corner. The codes are those that every bench of run ``ci-b88a4c2`` printed.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rppd, cap_cmim
     - vdd
     - Temperature
     - Code chosen
   * - typ
     - tt
     - typical
     - 1.20 V
     - 27 C
     - 2
   * - slow_cold
     - ss
     - bcs (low R, low C)
     - 1.08 V
     - -40 C
     - 6
   * - fast_hot
     - ff
     - wcs (high R, high C)
     - 1.32 V
     - 85 C
     - 0
   * - fast_cold
     - ff
     - wcs (high R, high C)
     - 1.32 V
     - -40 C
     - 0

The crossings of the specification's ranges (slow devices with high RC, fast devices with low RC at
both supplies, crossed passives at tt, tt cold and hot) are not sign-off corners; each block's
shortest bench was run there once in run ``crossings-8caf139``, on the earlier circuit, and every
binding row held (crossings record, section 2). They have not been run again on the present
circuit.

4. Electrical characteristics
=============================

The table gives every binding row of the specification and every stretch and own row of the
sign-off configurations at each corner, from run ``ci-b88a4c2``, with all four leaf blocks
extracted. It is written by
``doc/characteristics.py`` from the run's ``values.csv``. A row that the specification states at
fewer corners shows "not run" elsewhere. Where a corner has several figures (the mismatch samples,
both supplies, the sampling capacitor open), the worst is given, or both bounds for a row with a
lower and an upper limit.

.. characteristics: begin

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 10 16

   * - Parameter
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - fast_cold
     - Source
   * - Cutoff after trim
     - 235 to 265 kHz
     - 256.2
     - 255.3
     - 239.9
     - 244
     - extracted, ci-b88a4c2
   * - Output offset, mean -/+ 3 sigma, 30 samples
     - -7.5 to 7.5 mV
     - -3.125 / 3.782
     - -2.999 / 3.65
     - -3.221 / 3.887
     - -2.957 / 3.595
     - extracted, ci-b88a4c2
   * - CMRR at 10 kHz, worst of 30 samples
     - at least 45 dB
     - 73.15
     - 72.93
     - 74.92
     - 75.46
     - extracted, ci-b88a4c2
   * - THD, 0.8 Vppd at 20 kHz
     - at most -60 dBc
     - not run
     - -103.4
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Phase margin, op-amp 1 loop
     - at least 55 deg
     - 78.53
     - 73.51
     - 82.34
     - 87.64
     - extracted, ci-b88a4c2
   * - Phase margin, op-amp 2 loop
     - at least 55 deg
     - 67.14
     - 62.19
     - 71.2
     - 75.8
     - extracted, ci-b88a4c2
   * - Phase margin, CM loop 1
     - at least 45 deg
     - 63.4
     - 60.02
     - 66.49
     - 67.82
     - extracted, ci-b88a4c2
   * - Phase margin, CM loop 2
     - at least 45 deg
     - 57.69
     - 53.79
     - 61.2
     - 61.99
     - extracted, ci-b88a4c2
   * - Output noise, 1 kHz to 1 MHz
     - at most 100 uV
     - 64.11
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Supply power
     - at most 360 uW
     - 266.9
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Two-tone rejection, 20 kHz less 1 MHz, at typ
     - at least 20 dB
     - 23.69
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Two-tone rejection, 20 kHz less 1 MHz
     - at least 20 dB
     - 23.69
     - 23.59
     - 24.93
     - 24.46
     - extracted, ci-b88a4c2
   * - Start-up settling
     - at most 50 us
     - 0.8352
     - 0.7476
     - 0.9145
     - 0.9146
     - extracted, ci-b88a4c2
   * - Model cutoff against the extracted filter
     - -3 to 3 %
     - -0.891
     - -0.72
     - -1.149
     - -0.894
     - model against extracted, ci-b88a4c2
   * - Output offset within 4 mV (stretch)
     - -4 to 4 mV
     - -3.125 / 3.782
     - -2.999 / 3.65
     - -3.221 / 3.887
     - -2.957 / 3.595
     - extracted, ci-b88a4c2
   * - Attenuation at 2 MHz on the model (stretch)
     - at least 34 dB
     - 35.88
     - 35.71
     - 37.24
     - 36.59
     - model, ci-b88a4c2
   * - Passband peaking
     - at most 0.3 dB
     - 0.0002
     - 0
     - 0.0017
     - 0
     - extracted, ci-b88a4c2
   * - Passband gain at 1 kHz
     - -0.3 to 0.3 dB
     - -0.0271
     - -0.0501
     - -0.0081
     - -0.0069
     - extracted, ci-b88a4c2
   * - Model cutoff at the searched code
     - 235 to 265 kHz
     - 253.9
     - 253.5
     - 237.1
     - 241.8
     - model, ci-b88a4c2
   * - Phase margin, op-amp 2 loop, sampling capacitor open
     - at least 55 deg
     - 77.09
     - 72.37
     - 80.71
     - 86.88
     - extracted, ci-b88a4c2
   * - Phase margin, CM loop 2, sampling capacitor open
     - at least 45 deg
     - 63.46
     - 60.05
     - 66.56
     - 67.95
     - extracted, ci-b88a4c2
   * - Downward gain margin, CM loop 1
     - at least 20 dB
     - 35.94
     - 35.35
     - 36.82
     - 36.81
     - extracted, ci-b88a4c2
   * - Downward gain margin, CM loop 2
     - at least 20 dB
     - 43.46
     - 38.39
     - 44.81
     - 42.43
     - extracted, ci-b88a4c2
   * - Gain margin, op-amp 1 loop
     - at least 10 dB
     - 14.23
     - 13.28
     - 14.49
     - 11.29
     - extracted, ci-b88a4c2
   * - Gain margin, op-amp 2 loop
     - at least 10 dB
     - 13.87
     - 12.93
     - 14.13
     - 10.94
     - extracted, ci-b88a4c2
   * - Gain margin, CM loop 1
     - at least 10 dB
     - 24.9
     - 23.62
     - 25.82
     - 23.22
     - extracted, ci-b88a4c2
   * - Gain margin, CM loop 2
     - at least 10 dB
     - 20.32
     - 18.69
     - 21.81
     - 20.8
     - extracted, ci-b88a4c2
   * - Loops that cross 0 dB more than once
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted, ci-b88a4c2
   * - Op-amp bench loops that cross 0 dB more than once
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted, ci-b88a4c2
   * - Q fitted from 1 kHz to 1 MHz
     - 0.693 to 0.7212
     - 0.7077
     - 0.7004
     - 0.7123
     - 0.7037
     - extracted, ci-b88a4c2
   * - Cutoff with the trim pins open
     - 235 to 265 kHz
     - 241.2
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Peaking with the trim pins open
     - at most 0.3 dB
     - 0
     - 0
     - 0
     - 0
     - extracted, ci-b88a4c2
   * - Supply current added by open trim pins
     - at most 1 uA
     - 0.0001
     - 0
     - 0.0021
     - 0.0005
     - extracted, ci-b88a4c2
   * - Trim pin pull against a driven pin
     - at most 50 nA
     - 33.62
     - 38.48
     - 34.55
     - 36.94
     - extracted, ci-b88a4c2
   * - Start-up settling, fast devices at 1.08 V
     - at most 50 us
     - not run
     - not run
     - 0.9148
     - 0.9102
     - extracted, ci-b88a4c2
   * - Op-amp input offset sigma, 30 samples (stretch)
     - at most 0.38 mV
     - 0.3229
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Op-amp input offset sigma, ideal resistors, 30 samples (stretch)
     - at most 0.38 mV
     - 0.3094
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Op-amp input noise at 100 kHz (stretch)
     - at most 20 nV/rtHz
     - 15.44
     - 12.51
     - 18.03
     - 11.72
     - extracted, ci-b88a4c2
   * - Op-amp loop crossover in integrator 1 (stretch)
     - at least 10 MHz
     - 12.42
     - 16.25
     - 10.12
     - 16.94
     - extracted, ci-b88a4c2
   * - Op-amp phase margin in integrator 1 (stretch)
     - at least 62 deg
     - 79.37
     - 74.45
     - 83.11
     - 88.7
     - extracted, ci-b88a4c2
   * - Loop gain of integrator 2 at 20 kHz (stretch)
     - at least 35 dB
     - 36.61
     - 37.79
     - 35.45
     - 39.47
     - extracted, ci-b88a4c2
   * - Bias block and both op-amps (stretch)
     - at most 225 uA
     - 222.5
     - 209.8
     - 233.1
     - 225
     - extracted, ci-b88a4c2
   * - 4 Cu trim switch at 1.08 and 1.32 V (stretch)
     - at most 2100 ohm
     - 144.9
     - 1356
     - 59.39
     - 102.6
     - extracted, ci-b88a4c2
   * - Output noise of the resistors (stretch)
     - at most 52 uV
     - 52.98
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Output noise of op-amp 1 (stretch)
     - at most 38 uV
     - 29.15
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Output noise of op-amp 2 (stretch)
     - at most 38 uV
     - 21.28
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - opamp: Op-amp phase margin in integrator 1
     - at least 55 deg
     - 80.05
     - 75.49
     - 84.23
     - 90.08
     - extracted, ci-b88a4c2
   * - opamp: Op-amp gain margin in integrator 1
     - at least 10 dB
     - 15.01
     - 13.95
     - 15.21
     - 11.51
     - extracted, ci-b88a4c2
   * - opamp: Loops that cross 0 dB more than once
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted, ci-b88a4c2
   * - opamp: N+ to substrate tie, farthest point
     - at most 20 um
     - 10.95
     - 10.95
     - 10.95
     - 10.95
     - layout, ci-b88a4c2
   * - opamp: Gaps under the wide-metal spacing rules
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - layout, ci-b88a4c2
   * - bias: Bias output current error
     - at most 5 %
     - 0.2451
     - 0.5456
     - 0.9507
     - 0.5321
     - extracted, ci-b88a4c2
   * - bias: N+ to substrate tie, farthest point
     - at most 20 um
     - 3.075
     - 3.075
     - 3.075
     - 3.075
     - layout, ci-b88a4c2
   * - bias: Gaps under the wide-metal spacing rules
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - layout, ci-b88a4c2
   * - trimcap: Trim step error against the mean step
     - at most 10 %
     - 1.644
     - 1.821
     - 1.5
     - 1.491
     - extracted, ci-b88a4c2
   * - trimcap: N+ to substrate tie, farthest point
     - at most 20 um
     - 5
     - 5
     - 5
     - 5
     - layout, ci-b88a4c2
   * - trimcap: Gaps under the wide-metal spacing rules
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - layout, ci-b88a4c2
   * - aafnet: R2 over the feedback resistor, ratio error
     - at most 0.5 %
     - 4.659e-05
     - 0.0001805
     - 0.0002224
     - 0.0001089
     - extracted, ci-b88a4c2
   * - aafnet: Damping over the feedback resistor, ratio error
     - at most 0.5 %
     - 0.0006086
     - 0.001639
     - 0.0006184
     - 0.0008803
     - extracted, ci-b88a4c2
   * - aafnet: N+ to substrate tie, farthest point
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - layout, ci-b88a4c2
   * - aafnet: Gaps under the wide-metal spacing rules
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - layout, ci-b88a4c2

.. characteristics: end

Every binding row holds at every corner, and so do the own rows and the rows of the four block
configurations. The tightest binding figures are the cutoff at fast_hot (239.8 kHz, where the trim
has no lower code left), the phase margin of CM loop 2 at slow_cold (53.8 deg against 45 deg) and
the gain margin of op-amp 2's loop at fast_cold with the sampling capacitor open (10.9 dB against
10 dB). Two stretch rows, design targets that gate nothing, are missed. The supply current of the
bias block and both op-amps reads 233.1 uA at fast_hot against 225 uA, and the power row holds
with 266.9 uW against 360 uW at typ (design failure notes, 1.22). The resistor share of the output
noise reads 52.98 uVrms against 52 uVrms, and the noise row holds with 64.1 uVrms against
100 uVrms (1.20). Both misses are listed in ``signoff/pending``.

The filter has no logic that acts during a run. The trim word is a set of static pins, decoded by
inverters inside each trim capacitor, so no logic bench, reset test or digital flow applies, and
the trim is checked through the trim search that every trimmed bench runs, through the trimcap
bench and through the trim-pins-open bench.

The input common-mode range below was measured in run ``icmr-a92f6bd`` (``benches/icmr.sp``,
extracted blocks), and is the same to the millivolt as on the earlier circuit. The input common mode
ramps at 1 mV/us, up to the supply and down to ground, under a 100 mVpp differential tone at 100
kHz. The range ends where the output common mode leaves the input common mode by more than 50 mV or
the tone's gain moves by more than 1 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (V)
     - Highest (V)
   * - slow_cold (1.08 V, -40 C)
     - 0.335
     - 0.925
   * - fast_hot (1.32 V, 85 C)
     - 0.215
     - 1.155

The filter is specified at an input common mode of 0.6 V, and the range leaves at least 265 mV on
each side of it at slow_cold.

5. Model
========

``model/aaf.va`` is a Verilog-A model for OpenVAF of the whole filter. It restates the two state
equations as fully differential integrators in half-circuit form, each with a single-pole op-amp
(DC gain and gain-bandwidth), an input offset and white plus flicker input noise. The integrating
capacitance is a function of the trim code, C(code) = cfixed + b0 cbit0 + b1 cbit1 + b2 cbit2, the
resistors carry their thermal noise, and the source resistance is a parameter, so the model's inputs
are driven by an ideal source. The outputs sit at the input common mode, as the CMFB holds them.
``make model`` compiles it to ``build/model/aaf.osdi``.

The command bench ``model`` of ``signoff/aaf.toml`` (``benches/model.py``) takes every parameter
at the corner it runs. It runs the op-amp deck on the extracted blocks, up to its open-loop and
noise figures, and reads the DC gain and
gain-bandwidth from a single-pole fit to its open-loop gain (``aafmeas/fit.py``) and the input noise
density and flicker corner from its ``.noise``. It runs the trimcap deck for the capacitance at each
code and the resistor deck for the network at the corner's temperature. It then runs the
transistor cutoff deck, whose shared trim search picks the code, runs the model at that code and
prints both cutoffs. Nothing is shared between corners or cached. The parameters fitted in run
``ci-b88a4c2`` are given below.

.. model parameters: begin

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter, run ci-b88a4c2
     - typ
     - slow_cold
     - fast_hot
     - fast_cold
   * - Trim code from the search
     - 2
     - 6
     - 0
     - 0
   * - Op-amp DC gain (dB)
     - 58.9
     - 59.1
     - 58.8
     - 64.1
   * - Op-amp gain-bandwidth (MHz)
     - 16.46
     - 21.58
     - 13.25
     - 19.65
   * - Op-amp input noise, white (nV/rtHz)
     - 15.4
     - 12.5
     - 18.0
     - 11.7
   * - Op-amp flicker corner (kHz)
     - 24.7
     - 26.3
     - 23.5
     - 25.0
   * - Fixed capacitance (pF)
     - 7.519
     - 6.780
     - 8.258
     - 8.254
   * - Bit 0 capacitance (pF)
     - 0.5236
     - 0.4709
     - 0.5764
     - 0.5761
   * - Bit 1 capacitance (pF)
     - 1.0464
     - 0.9409
     - 1.1519
     - 1.1514
   * - Bit 2 capacitance (pF)
     - 2.0937
     - 1.8828
     - 2.3048
     - 2.3037
   * - Input resistor, on chip (kohm)
     - 49.00
     - 43.68
     - 54.50
     - 53.38
   * - Damping resistor (kohm)
     - 48.10
     - 42.88
     - 53.50
     - 52.40
   * - Output feedback resistor (kohm)
     - 50.00
     - 44.57
     - 55.61
     - 54.47
   * - R2 (kohm)
     - 100.00
     - 89.15
     - 111.22
     - 108.94
   * - Model cutoff (kHz)
     - 253.94
     - 253.48
     - 237.15
     - 241.85
   * - Transistor cutoff (kHz)
     - 256.22
     - 255.32
     - 239.90
     - 244.03
   * - Model against transistors (%)
     - -0.89
     - -0.72
     - -1.15
     - -0.89
   * - Model attenuation at 2 MHz (dB)
     - 35.9
     - 35.7
     - 37.2
     - 36.6

.. model parameters: end

The planted faults are patches to the layout scripts, which signoff applies to a copy of the
project before it rebuilds the layout and extracts it. Each was caught in run ``ci-b88a4c2``.

- ``trim_bit2_on_trim1`` joins the input of the bit 2 driver of the trim capacitor to trim1. The
  trimcap deck then finds bit 1 worth 6 Cu and bit 2 nothing, the fitted capacitance carries that
  into the model, and the own row model_fc fails at typ with 270.7 kHz, where no code lands near
  250 kHz.
- ``damping_crossed`` draws the damping resistors to the opposite summing nodes, which puts both
  poles in the right half-plane. The row function_typ fails with 7.4 dB against 20 dB.
- ``r2_halved_recentred`` draws R2 as one unit a side and enlarges the capacitor unit by 1.8, so
  the cutoff stays near 250 kHz at Q near 1. The row peaking fails with 1.16 to 1.24 dB.
- ``miller_via_unsigned`` (``signoff/opamp.toml``) and ``trimcap_unit_wrong_group``
  (``signoff/trimcap.toml``, one 2 Cu unit's plate strapped to the 4 Cu group) fail LVS.

6. Typical curves
=================

The transistor curves are drawn by ``doc/plots.py`` from the data files of run ``ci-b88a4c2``, and
the response over codes from the typ model parameters of the same run.

.. figure:: figures/response.png

   Differential response after trim at each corner, extracted blocks, run ``ci-b88a4c2``.

.. figure:: figures/response_codes.png

   Response at every code at typ, model with the parameters of run ``ci-b88a4c2``.

.. figure:: figures/model_noise.png

   Output noise density at typ, model against the extracted blocks' ``.noise``, run
   ``model-spectra-29bf352-dirty``.

.. figure:: figures/model_stopband.png

   Response to 20 MHz at typ, model against the extracted blocks, run
   ``model-spectra-29bf352-dirty``. Above 2 MHz the model attenuates up to 5.5 dB more.

.. figure:: figures/thd_spectrum.png

   Output spectrum of a 0.8 Vppd 20 kHz output at slow_cold, extracted blocks, run ``ci-b88a4c2``.

.. figure:: figures/thd_sweep.png

   THD against output amplitude at 5 to 100 kHz, slow_cold, extracted blocks, run
   ``thd-sweep-29bf352``. THD stays below -89 dBc up to 1.2 Vppd at every tone, highest at
   1.2 Vppd and 100 kHz.

.. figure:: figures/two_tone.png

   Two-tone transient at typ, 0.2 V differential at 20 kHz and at 1 MHz, extracted blocks, run
   ``ci-b88a4c2``.

7. Error budgets
================

The cutoff, offset and noise budgets below split each figure into its shares. Every share names
the run or the model it comes from, and the design targets are those of the plan. Shares from runs
on the earlier circuit (section 1) are marked so, and were not run again.

The cutoff shares are given against 250 kHz. The trim step is the residual that the search leaves at
27 C and 1.2 V, and the other shares move the cutoff from there at a fixed code.

.. list-table::
   :header-rows: 1
   :widths: 22 16 34 28

   * - Share
     - Design target
     - Figure
     - Source
   * - Trim step
     - up to 3.6 %
     - +2.5 % (typ), +2.1 % (slow_cold), -4.0 % (fast_hot), -2.4 % (fast_cold) on the transistors
       after trim, at each corner's temperature and supply; fast_hot and fast_cold sit at the end
       code
     - extracted blocks, row cutoff of run ``ci-b88a4c2``
   * - Temperature, -40 to 85 C
     - +-1.1 %
     - +0.8 % at -40 C and -0.9 % at 85 C (typ, code 2)
     - extracted blocks, transistor cutoffs of run ``trim-table-29bf352``; the model gives +0.9 and
       -1.1 %
   * - Supply, 1.08 to 1.32 V
     -
     - -0.05 % at 1.08 V, +0.04 % at 1.32 V (typ)
     - earlier circuit, extracted op-amp, run ``budget-4a5935c``
   * - Op-amp gain-bandwidth
     - +1 %, absorbed by the trim
     - +0.51 % (typ), +0.31 % (slow_cold), +0.65 % (fast_hot), +0.53 % (fast_cold)
     - earlier circuit, model with the fitted op-amps against ideal ones, parameters of run
       ``ci-e65ce7f``
   * - Extraction of the op-amp
     -
     - +0.03 to +0.05 % at every corner
     - earlier circuit, extracted op-amp in run ``ci-e65ce7f`` against the schematic op-amp in run
       ``budget-4a5935c``
   * - Switch resistance
     - 0.3 %
     - below 0.1 %
     - analysis: the 4 Cu group's 1.36 kohm (slow_cold, 1.08 V, row trim_switch of run
       ``ci-b88a4c2``) gives a loss tangent of omega R C4 (C4 / C) = 0.0008 at 250 kHz, which moves
       the cutoff by far less

The transistor cutoff lies 0.72 to 1.15 % above the model's at the four corners (row model_cutoff of
run ``ci-b88a4c2``). The model holds the fitted op-amps, resistors and capacitors but not the
summing-node and output parasitics of the transistor filter, and the row model_cutoff allows 3 %.

The output offset is 3 Vos1 - Vos2 to first order, so op-amp 1 reaches the output with a noise gain
of 3 and op-amp 2 with 1. The resistors carry no DC current, because the summing nodes, the inputs
and the outputs all sit at the common mode, so their mismatch reaches the output only through the
2 mV common-mode error of the op-amps.

.. list-table::
   :header-rows: 1
   :widths: 22 16 34 28

   * - Share
     - Design target (sigma)
     - Figure (sigma)
     - Source
   * - Op-amp 1, gain 3
     - 1.14 mV
     - 3 x 0.323 mV = 0.97 mV
     - extracted blocks, row opamp_offset_sigma of run ``ci-b88a4c2``, which holds the first
       integrator's resistor mismatch too (the op-amp alone reads 0.309 mV, row
       opamp_offset_alone_sigma)
   * - Op-amp 2, gain 1
     - 0.38 mV
     - 0.323 mV, taken equal to op-amp 1's
     - as above
   * - Resistors
     -
     - below 0.01 mV
     - analysis: 0.05 % unit spread times the 2 mV common-mode error
   * - Sum in power
     - 1.20 mV (4.0 mV at 3 sigma with the estimate's spread)
     - 1.02 mV; 1.025 mV over 1,000 model samples
     - analysis; model, run ``model-offset-29bf352``
   * - Filter, 30 samples
     - 2.5 mV (7.5 mV row at 3 sigma)
     - 1.151 mV at typ
     - extracted blocks, row offset of run ``ci-b88a4c2``

The output noise at typ splits as follows. The shares are the figures of the noise bench of run
``ci-b88a4c2`` (rows noise_resistors, noise_op1 and noise_op2), summed from the individual noise
sources of the integrated ``.noise`` plot. They add in power to the total, and the rest is the bias
block and the trim switches.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (uVrms)
     - Extracted blocks (uVrms)
     - Model, run ``model-spectra-29bf352-dirty`` (uVrms)
   * - Resistors, including the 1 kohm source
     - 52
     - 52.98
     - 52.7
   * - Op-amp 1
     - 54 for both op-amps
     - 29.15
     - 30.7
   * - Op-amp 2
     -
     - 21.28
     - 20.6
   * - Bias and trim switches
     -
     - 0.84
     - not modelled
   * - Total
     - 75 (row 100)
     - 64.11
     - 64.4

8. Trim
=======

Each trimcap holds 14 fixed units and 1, 2 and 4 switched units of Cu = 529 fF, so
C(code) = Cu (14 + code) runs from 7.41 to 11.12 pF at typ. A switched unit is carried by a PMOS
of 44 um on the op-amp input side with an NMOS of 4 um in parallel, which holds the switch at
1.32 V, and a small transmission gate ties the free plate of an open unit to the op-amp output. The
trim search in ``benches/trim.inc`` keeps the code whose -3 dB point at 27 C and 1.2 V lies nearest
to 250 kHz. In run ``ci-b88a4c2`` it chose code 2 at typ, 6 at slow_cold (rppd and cap_cmim both
low, bcs) and 0 at fast_hot and fast_cold (both high, wcs). The wcs corners thus use the end code,
with no spare code beyond it, and fast_hot lands at 239.9 kHz, 2 % above the lower edge of the
cutoff row. A process spread past the kit's wcs corners cannot be trimmed back into the row, while
bcs keeps one code in hand. The trim pins default to code 3 when left open (section 2). The trim
table record (run ``trim-table-29bf352``) gives the model's cutoff at every code, corner and
temperature against the transistors at the searched code. The residual at the chosen code runs from
+2.43 % (typ, -40 C) to -5.15 % (fast_hot and fast_cold, 85 C), and the model lies 0.69 to 1.11 %
below the transistors. The trim range, (14 + 7) / 14 = 1.5, only just spans the 1.49 between the
bcs and wcs corners at code 0, so it cannot leave a spare code at both ends (design failure notes,
1.23). With three bits the cutoff moves 6.6 % (code 0 to 1) down to 4.7 % (code 6 to 7) from one
code to the next at typ and 27 C (trim table record), so a trimmed filter lands within about
+-2.4 to +-3.3 % of 250 kHz at 27 C, and a passive corner outside the range by x % lands x % off
250 kHz at its end code (aaf's wcs corners, 3.2 % on the transistors at 27 C). aaf4's network is
scaled so that both of its passive corners lie about 0.4 % inside the range (section 13.1).

.. figure:: figures/trim_table.png

   Model cutoff against code at each corner, 27 C, run ``trim-table-29bf352``.

9. Layout
=========

The four leaf blocks are drawn by one short gdstk script each (``layout/opamp.py``,
``layout/bias.py``, ``layout/trimcap.py``, ``layout/aafnet.py``), placed and wired by hand-written
coordinates on the kit's PCells (``layout/devices.py``). The drawing steps that they share (boxes,
wires, vias, ties, labels, rows with dummies) are in ``layout/draw.py``. Every port is labelled on
metal in each block's top cell. The blocks and their sizes are listed below. The filter's top level
(the wires between the blocks) is not drawn, and the benches keep estimated loads for it: the tops
``cells/aaf.spice`` and ``cells/aaf4.spice`` are wiring only, and ``benches/aaf_loads.inc`` and
``benches/aaf4_loads.inc`` hang the loads on their nets in every filter deck.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 54

   * - Block
     - Size (um)
     - Area (um2)
     - Matching
   * - opamp
     - 183.5 x 74.4
     - 13,654
     - input pair as a common-centroid array of unit fingers with dummies at both ends of every
       row; tail, mirror and CMFB units in rows with dummies; Miller capacitors and CM-sense
       resistors drawn symmetric
   * - bias
     - 46.8 x 41.2
     - 1,931
     - NMOS and PMOS mirror and cascode units in rows with dummies, the reference unit between its
       copies; the cascode bias resistor and the trim pulls beside the rows
   * - trimcap
     - 220.3 x 79.0
     - 17,403
     - three rows of seven equal MIM units, the 1, 2 and 4 Cu groups in the middle row about the
       centre column (4 Cu at both ends, 2 Cu beside the centre, 1 Cu at the centre) between rows
       of fixed units, narrow dummy plates around the array; each switch in the gap beside its
       unit, and each group's join track as long as its weight
   * - aafnet
     - 255.4 x 144.6
     - 36,915
     - every resistor built from the one rppd serpentine (the 49 kohm input and 48.1 kohm damping
       resistors with shorter legs), p and n halves side by side in two rows with dummies at
       both ends, and the p and n units of the CM-sense strings taking turns

The areas are those that the block configurations printed (``signoff/bias.toml``,
``signoff/trimcap.toml``, ``signoff/aafnet.toml``, ``signoff/opamp.toml``) in run ``ci-b88a4c2``. In
that run every block passed DRC with no error, LVS with a match and its own layout rules, and its
capacitance-only extraction is the block in every filter bench. LVS does not compare resistor
bodies, so the network's values are shown by the resistors bench on the extracted network (rows
r2_ratio and damping_ratio, at most 0.5 % off their design ratios).

.. figure:: figures/opamp_layout.png

   The op-amp, drawn by ``make layout-png`` from ``build/gds/opamp.gds``.

.. figure:: figures/bias_layout.png

   The bias block, from ``build/gds/bias.gds``.

.. figure:: figures/trimcap_layout.png

   One trim capacitor, from ``build/gds/trimcap.gds``.

.. figure:: figures/aafnet_layout.png

   The resistor network, from ``build/gds/aafnet.gds``.

10. Operating-point survey
==========================

Run ``survey-a92f6bd`` printed the saturation margin (VDS less VDsat) of every MOS device at every
corner, on the schematic. Every judged device is saturated at every corner. The devices that keep
less than 50 mV at some corner are listed below, and no row moves with them. The trim switches and
ties, the trim drivers, the op-amp's start-up devices and the trim pin pulls work at a rail or in
triode and are not judged.

.. list-table::
   :header-rows: 1

   * - Devices
     - Worst corner
     - Margin (mV)
   * - bias: xmpt, xmp1, xmp2 (PMOS mirror units)
     - slow_cold
     - 19.5
   * - bias: xmptc (PMOS cascode of the turnaround)
     - fast_hot
     - 29.9
   * - both op-amps: xmbp1 to xmbp7, xmbn1 to xmbn7 (bias sinks)
     - slow_cold
     - 39.8

11. Usage notes
===============

The cases below lie outside the specification's use and are not rows. Their figures come from run
``usage-notes-1e1c2e8-dirty`` (``make usage-notes``, the four leaf blocks extracted, every corner),
and the usage notes record gives every corner and the method.

- **Trim code changed while running.** The code is meant to be set once, but it may be changed
  with the filter running. Every step throws the differential output off and settles within
  7 us. The largest glitch is 147 mV, for a step from code 0 to code 7, which settles to within
  1 mV of a filter held at the final code in 6.8 us (fast_hot). A step of one code at the centre
  (3 to 4) throws up to 99 mV and settles in 5.6 us.
- **Output shorted to a rail.** The outputs have no current limit. With outp shorted to ground
  through 1 ohm the supply current rises to 3.95 mA at slow_cold and 8.29 mA at fast_cold. Shorted
  to vdd, the output stage sources only 47 uA into it, and the supply current stays near its idle
  value. After a 20 us short the outputs are back within 1 % of their levels in 4.9 us at worst.
- **ibias open.** With no bias current the filter draws 6.6 to 10.7 uA, its output common mode
  drifts 150 to 300 mV above the input's, and a 20 kHz tone loses 2.4 to 15.8 dB. The filter does
  not pass signal, and its outputs take milliseconds to settle.
- **ibias tied to vdd.** The filter still passes signal at the right common mode, but the bias
  block and both op-amps run far above their design current, and the supply current rises to
  0.80 to 1.29 mA.

12. Records
===========

The review findings with their coverage are in the design review record, the design failures met
and their fixes in the design failure notes, the block benches at the crossings in the crossings
record, and the long records in the trim table, the model spectra, the model offset and the THD
sweep records (``doc/design_review.rst``, ``doc/failures.rst``, ``doc/crossings.md``,
``doc/trim_table.md``, ``doc/model_spectra.md``, ``doc/model_offset.md``, ``doc/thd_sweep.md``,
``doc/usage_notes.md``).

13. Fourth-order version, aaf4
==============================

13.1 Design
-----------

``aaf4`` keeps the pins, conditions and trim word of ``aaf`` and meets the same rows with a
fourth-order response. It is the leapfrog of a doubly terminated Butterworth LC low-pass (Rs, C1, L2,
C3, L4, RL with g = 0.7654, 1.8478, 1.8478, 0.7654 and Rs = RL, the 1 kohm source being part of Rs).
With the inductor currents scaled to voltages the state equations are

.. code-block:: text

   g1 dV1/dt = 2 Vi - V1 - V2        (time in units of 1 / w0)
   g2 dV2/dt = V1 - V3
   g3 dV3/dt = V2 - V4
   g4 dV4/dt = V3 - V4               output V4

and each is one fully differential active-RC integrator. The input term is doubled so that the
passband gain is 0 dB. A plus term is a crossed pair of wires, a minus term a straight one; the self
terms of V1 and V4 are the terminations. ``sizing/ladder.py`` computes every resistor for the trim
capacitor at the centre code, scales the states (V1 by 0.66, V2 by 0.86, V3 by 1.07) so that each
peaks at no more than about 1.2 times the output, rounds each resistor to a whole number of one
rppd unit (a 2 um wide bar of 1.79 kohm), adds a few units to each branch for the op-amps and the
wiring, and writes ``cells/aafnet4.spice``. Those corrections were refined on the extracted
filter's sweeps at the four corners (design failure notes, 2.7). With ideal op-amps the rounded
network is a fourth-order Butterworth within 0.03 dB up to twice its cutoff
(``tests/test_ladder.py``). The branches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 34 14 14 26

   * - Branch
     - Term
     - Units
     - kohm at typ
     - Wiring
   * - rin1
     - input into integrator 1, with the 1 kohm source
     - 21
     - 37.5 + 1
     - crossed
   * - rd1
     - V1 into integrator 1 (Rs)
     - 27
     - 48.3
     - straight
   * - rf12
     - V2 into integrator 1
     - 42
     - 75.1
     - straight
   * - r21
     - V1 into integrator 2
     - 56
     - 100.1
     - crossed
   * - r23
     - V3 into integrator 2
     - 95
     - 169.8
     - straight
   * - r32
     - V2 into integrator 3
     - 57
     - 101.9
     - crossed
   * - r34
     - V4 into integrator 3
     - 59
     - 105.4
     - straight
   * - rd4
     - V4 into integrator 4 (RL)
     - 27
     - 48.3
     - straight
   * - r43
     - V3 into integrator 4
     - 28
     - 50.0
     - crossed

The four op-amps are the op-amp cell of ``aaf``. Its gain-bandwidth grows only as its current, and
four op-amps at 5 uA would draw about 530 uW against the 360 uW row. The bias block ``bias4``, a
second size of the bias block, feeds each op-amp two thirds of ibias (3.33 uA), so each op-amp draws
about 65 uA. The eight trim capacitors share the one trim word, so every time constant moves
together and the shape holds while the code moves the cutoff. The resistors are scaled so that the
bcs passives need code 7 and the wcs ones code 0, each about 0.4 % inside the trim range at 27 C
(design failure notes, 2.8), and the typical filter uses code 3, the default of the open trim pins. Node sets at the input common
mode on the summing nodes and outputs give the operating point at every corner (design failure
notes, 2.3).

13.2 What the op-amps leave of the Butterworth shape
----------------------------------------------------

The op-amps' finite gain-bandwidth stretches each integrator's time constant in proportion to the
conductance at its summing node and adds phase lag, which raises the Q of the high-Q section; the
strings' body capacitance, about 3 fF per kohm, adds a lag of its own. A fixed correction centres
the shape, but the gain-bandwidth varies by 1.5 to 1 over the corners (temperature and the MIM
corner), and the response between the cutoff and twice it moves with it by about 0.8 dB. The own
row butterworth_shape holds the response from 0.1 to 2 times the cutoff within 0.3 dB of a
fourth-order Butterworth with the measured cutoff, at every corner. The whole-unit corrections,
refined on the measured sweeps, leave -0.40 dB at 1.54 fc at fast_hot and +0.41 dB at 2 fc at
slow_cold, equal and opposite, with typ and fast_cold within 0.17 dB (extracted blocks, run
``ci-b88a4c2``). Neither a
resistor in series with each integrating capacitor nor equal noise gains at the summing nodes
narrows that spread within the noise and power rows (design failure notes, 2.7), so the row stands
unmet in ``signoff/pending`` with its three attempts. The figure below shows the response at every
corner against ``aaf`` at typ, and its deviation from the Butterworth.

.. figure:: figures/response_aaf4.png

   aaf4 after trim at every corner and aaf at typ (top), and aaf4 less a fourth-order Butterworth
   with the same -3 dB point (bottom), from run ``ci-b88a4c2``.

13.3 Characteristics
--------------------

The table gives each row of ``signoff/aaf4.toml`` with its figure at each corner (or the corners
that the row names), written by ``doc/characteristics.py`` from the ``values.csv`` of run
``ci-b88a4c2`` with the op-amp, trim capacitors, bias4 and aafnet4 extracted. Where a corner has
several figures (the mismatch samples, the sampling capacitor open), the worst is given, or both
bounds for a row with a lower and an upper limit.

.. aaf4 characteristics: begin

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 10 16

   * - Parameter
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - fast_cold
     - Source
   * - Cutoff after trim
     - 235 to 265 kHz
     - 250.3
     - 250.8
     - 250.1
     - 253.2
     - extracted, ci-b88a4c2
   * - Output offset, mean -/+ 3 sigma, 30 samples
     - -7.5 to 7.5 mV
     - -3.589 / 3.38
     - -3.464 / 3.261
     - -3.68 / 3.473
     - -3.428 / 3.221
     - extracted, ci-b88a4c2
   * - CMRR at 10 kHz, worst of 30 samples
     - at least 45 dB
     - 72.89
     - 72.47
     - 72.81
     - 74.72
     - extracted, ci-b88a4c2
   * - THD, 0.8 Vppd at 20 kHz
     - at most -60 dBc
     - not run
     - -84.62
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Phase margin, op-amp 1 loop
     - at least 55 deg
     - 74.55
     - 70.29
     - 78.32
     - 82.41
     - extracted, ci-b88a4c2
   * - Phase margin, op-amp 2 loop
     - at least 55 deg
     - 72.77
     - 68.86
     - 76.26
     - 81.09
     - extracted, ci-b88a4c2
   * - Phase margin, CM loop 1
     - at least 45 deg
     - 61.05
     - 57.91
     - 63.89
     - 64.76
     - extracted, ci-b88a4c2
   * - Phase margin, CM loop 2
     - at least 45 deg
     - 60.76
     - 57.53
     - 63.67
     - 64.5
     - extracted, ci-b88a4c2
   * - Phase margin, op-amp 3 loop
     - at least 55 deg
     - 73.29
     - 69.38
     - 76.78
     - 81.45
     - extracted, ci-b88a4c2
   * - Phase margin, op-amp 4 loop
     - at least 55 deg
     - 62.85
     - 58.59
     - 66.73
     - 70.5
     - extracted, ci-b88a4c2
   * - Phase margin, CM loop 3
     - at least 45 deg
     - 60.87
     - 57.68
     - 63.76
     - 64.6
     - extracted, ci-b88a4c2
   * - Phase margin, CM loop 4
     - at least 45 deg
     - 55
     - 51.31
     - 58.29
     - 58.78
     - extracted, ci-b88a4c2
   * - Output noise, 1 kHz to 1 MHz
     - at most 100 uV
     - 80.23
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Supply power
     - at most 360 uW
     - 347.5
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Two-tone rejection, 20 kHz less 1 MHz, at typ
     - at least 20 dB
     - 47.83
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Two-tone rejection, 20 kHz less 1 MHz
     - at least 20 dB
     - 47.83
     - 47.35
     - 48.27
     - 47.42
     - extracted, ci-b88a4c2
   * - Start-up settling
     - at most 50 us
     - 0.9149
     - 0.8165
     - 1.01
     - 1.013
     - extracted, ci-b88a4c2
   * - Model cutoff against the extracted filter
     - -3 to 3 %
     - -1.178
     - -0.933
     - -1.539
     - -1.047
     - model against extracted, ci-b88a4c2
   * - Output offset within 4 mV (stretch)
     - -4 to 4 mV
     - -3.589 / 3.38
     - -3.464 / 3.261
     - -3.68 / 3.473
     - -3.428 / 3.221
     - extracted, ci-b88a4c2
   * - Attenuation at 2 MHz on the model (stretch)
     - at least 34 dB
     - 72.7
     - 71.94
     - 73.47
     - 71.99
     - model, ci-b88a4c2
   * - Passband peaking
     - at most 0.3 dB
     - 0.0889
     - 0.0354
     - 0.1553
     - 0.0643
     - extracted, ci-b88a4c2
   * - Passband gain at 1 kHz
     - -0.3 to 0.3 dB
     - 0.0495
     - 0.0251
     - 0.0708
     - 0.1044
     - extracted, ci-b88a4c2
   * - Response less fourth-order Butterworth, worst from 0.1 to 2 fc
     - -0.3 to 0.3 dB
     - 0.1635
     - 0.4099
     - -0.4014
     - 0.1481
     - extracted, ci-b88a4c2
   * - Attenuation at 2 MHz
     - at least 65 dB
     - 70.82
     - 70.48
     - 71.23
     - 70.92
     - extracted, ci-b88a4c2
   * - Model cutoff at the searched code
     - 235 to 265 kHz
     - 247.3
     - 248.5
     - 246.2
     - 250.5
     - model, ci-b88a4c2
   * - Phase margin, op-amp 4 loop, sampling capacitor open
     - at least 55 deg
     - 72.01
     - 68.02
     - 75.5
     - 80.6
     - extracted, ci-b88a4c2
   * - Phase margin, CM loop 4, sampling capacitor open
     - at least 45 deg
     - 60.65
     - 57.42
     - 63.6
     - 64.51
     - extracted, ci-b88a4c2
   * - Downward gain margin, CM loop 1
     - at least 20 dB
     - 34.86
     - 34.26
     - 35.78
     - 35.71
     - extracted, ci-b88a4c2
   * - Downward gain margin, CM loop 2
     - at least 20 dB
     - 44.76
     - 43.7
     - 46.36
     - 45.45
     - extracted, ci-b88a4c2
   * - Downward gain margin, CM loop 3
     - at least 20 dB
     - 77.33
     - 73.3
     - 200
     - 77.34
     - extracted, ci-b88a4c2
   * - Downward gain margin, CM loop 4
     - at least 20 dB
     - 37.18
     - 36.97
     - 37.97
     - 38.17
     - extracted, ci-b88a4c2
   * - Gain margin, op-amp 1 loop
     - at least 10 dB
     - 18.57
     - 17.29
     - 19.16
     - 15.98
     - extracted, ci-b88a4c2
   * - Gain margin, op-amp 2 loop
     - at least 10 dB
     - 18.59
     - 17.33
     - 19.16
     - 15.93
     - extracted, ci-b88a4c2
   * - Gain margin, op-amp 3 loop
     - at least 10 dB
     - 18.57
     - 17.3
     - 19.13
     - 15.89
     - extracted, ci-b88a4c2
   * - Gain margin, op-amp 4 loop
     - at least 10 dB
     - 20.91
     - 19.3
     - 21.81
     - 19.24
     - extracted, ci-b88a4c2
   * - Gain margin, op-amp 4 loop, sampling capacitor open
     - at least 10 dB
     - 18.26
     - 16.98
     - 18.87
     - 15.73
     - extracted, ci-b88a4c2
   * - Gain margin, CM loop 1
     - at least 10 dB
     - 23.24
     - 21.82
     - 24.85
     - 25.4
     - extracted, ci-b88a4c2
   * - Gain margin, CM loop 2
     - at least 10 dB
     - 23.32
     - 21.89
     - 24.98
     - 25.61
     - extracted, ci-b88a4c2
   * - Gain margin, CM loop 3
     - at least 10 dB
     - 23.57
     - 22.13
     - 25.22
     - 25.74
     - extracted, ci-b88a4c2
   * - Gain margin, CM loop 4
     - at least 10 dB
     - 18.05
     - 16.69
     - 19.52
     - 20.85
     - extracted, ci-b88a4c2
   * - Gain margin, CM loop 4, sampling capacitor open
     - at least 10 dB
     - 22.85
     - 21.45
     - 24.46
     - 25.11
     - extracted, ci-b88a4c2
   * - Loops that cross 0 dB more than once
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted, ci-b88a4c2
   * - Loops that cross 0 dB more than once, sampling capacitor open
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted, ci-b88a4c2
   * - Cutoff with the trim pins open
     - 235 to 265 kHz
     - 250.3
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Peaking with the trim pins open
     - at most 0.3 dB
     - 0.0889
     - 0.0899
     - 0.0801
     - 0.0239
     - extracted, ci-b88a4c2
   * - Supply current added by open trim pins
     - at most 1 uA
     - 0.0002
     - 0
     - 0.0098
     - 0.0009
     - extracted, ci-b88a4c2
   * - Trim pin pull against a driven pin
     - at most 50 nA
     - 33.67
     - 38.49
     - 32.29
     - 37.15
     - extracted, ci-b88a4c2
   * - Op-amp output headroom to either rail, 0.8 Vppd at each state's peaking frequency
     - at least 150 mV
     - not run
     - 246.5
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - THD, 0.8 Vppd at 20 kHz, against aaf's figure (stretch)
     - at most -90 dBc
     - not run
     - -84.62
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Output noise of the resistors (stretch)
     - at most 75 uV
     - 66.72
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - Output noise of the four op-amps (stretch)
     - at most 60 uV
     - 44.55
     - not run
     - not run
     - not run
     - extracted, ci-b88a4c2
   * - bias4: Bias output current error
     - at most 5 %
     - 0.3979
     - 0.3449
     - 1.188
     - 0.6363
     - extracted, ci-b88a4c2
   * - bias4: N+ to substrate tie, farthest point
     - at most 20 um
     - 3.075
     - 3.075
     - 3.075
     - 3.075
     - layout, ci-b88a4c2
   * - bias4: Gaps under the wide-metal spacing rules
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - layout, ci-b88a4c2
   * - aafnet4: Resistor ratios against their unit counts, worst
     - at most 0.5 %
     - 0.0004878
     - 0.0003879
     - 0.0003406
     - 0.0002951
     - extracted, ci-b88a4c2
   * - aafnet4: N+ to substrate tie, farthest point
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - layout, ci-b88a4c2
   * - aafnet4: Gaps under the wide-metal spacing rules
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - layout, ci-b88a4c2

.. aaf4 characteristics: end

13.4 Budgets
------------

The noise budget of the plan gives the resistors 75 uVrms and the four op-amps 60 uVrms in power.
``sizing/ladder.py`` estimates 64.9 and 47.8 uVrms on ideal integrators with the op-amp's measured
input noise scaled to 3.33 uA, and the noise bench reads 66.7 and 44.7 uVrms, 80.3 uVrms in all
(typ, extracted blocks, run ``ci-b88a4c2``). The lower state swings of 13.5 cost the resistors' share 6 uVrms against
the network that ran V2 and V3 above the output. For 1 Vppd at the input each op-amp output delivers
at most 9.9 uA peak, against the 23 uA of each side of its second stage at 3.33 uA.

Power is 347.5 uW at typ against the 360 uW row, which the specification states at typ. The power
bench at every corner (design aid, ``signoff sim signoff/aaf4.toml power --corner
typ,slow_cold,fast_hot,fast_cold`` and the same for ``signoff/aaf.toml``, run ``power-b88a4c2`` on
tree b88a4c2, extracted blocks) gives the figures below. The fast corners draw more because the supply is
1.32 V and the op-amps' current mirrors gain at fast process; the row holds at typ only.

.. power by corner: begin

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Filter
     - typ (uW)
     - slow_cold (uW)
     - fast_hot (uW)
     - fast_cold (uW)
   * - aaf4
     - 347.5
     - 292.0
     - 404.0
     - 386.4
   * - aaf
     - 266.9
     - 226.4
     - 307.5
     - 297.0

.. power by corner: end

13.5 State swings
-----------------

Each inner state is scaled to peak at no more than about 1.2 times the output. The own row headroom
holds every op-amp output at least 150 mV from either rail at slow_cold, 1.08 V, with the
specification's 0.8 Vppd drive applied at each inner state's peaking frequency in turn
(``benches/headroom.sp``). The bench reads, peak on each side:

.. state swings: begin

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Op-amp output
     - Peak a side (mV)
     - Over the output's
   * - V1 (op-amp 1)
     - 229.3
     - 1.14
   * - V2 (op-amp 2)
     - 231.2
     - 1.15
   * - V3 (op-amp 3)
     - 226.1
     - 1.13
   * - V4, the output (op-amp 4)
     - 200.3
     - 1.00
   * - Least headroom to either rail, any output
     - 246.5
     - at least 150 mV

Each figure is the largest over the three drives, at slow_cold, extracted blocks, run ``ci-b88a4c2``.

.. state swings: end

aaf4's THD at the specification's condition (slow_cold, 0.8 Vppd at 20 kHz) reads -84.6 dBc (extracted
blocks, run ``ci-b88a4c2``), up from -76.0 dBc with V2 and V3 above the output (run ``ci-bf3aae0``), against
aaf's -103.4 dBc; the stretch row thd_90
(at most -90 dBc) is not met and is listed in ``signoff/pending``.

13.6 Layout
-----------

``aafnet4`` is drawn by ``layout/aafnet4.py`` from the units of its generated netlist, so a change
of the counts redraws it. Each integrator's branches run as one string of p and n units taking turns
in two rows facing a channel that holds only its summing nodes, with dummies at both ends of every
row; the CM-sense serpentines sit in a row of their own. A net that reaches more than one channel
rises on a Metal3 column beside the rows, and the p and n nets of a pair take neighbouring columns
on the same side, so that both halves see the same wiring. ``bias4`` is drawn by ``layout/bias4.py``:
its eleven PMOS mirror units in one row (turnaround units at both ends and in the middle, the four
outputs mirrored about the centre) with dummies, and its cascodes grouped per output in a second
row.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Block
     - Size (um)
     - Area (um2)
     - Checks
   * - aafnet4
     - 474.0 x 246.3
     - 116,700
     - DRC, LVS, rules and the ratio row (``signoff/aafnet4.toml``)
   * - bias4
     - 67.4 x 41.2
     - 2,780
     - DRC, LVS, rules and the output current row (``signoff/bias4.toml``)

The benches simulate aafnet4's extraction with its coupling capacitors below 1 fF moved to ground,
each net keeping its capacitance (``make extract-aafnet4``), because the full extraction makes
every operating point take minutes on the solver that the noise analysis needs (design failure
notes, 2.4). The response at 2 fc moves by 0.04 dB between the two at typ.

.. figure:: figures/aafnet4_layout.png

   The aaf4 resistor network, from ``build/gds/aafnet4.gds``.

.. figure:: figures/bias4_layout.png

   The bias block of aaf4, from ``build/gds/bias4.gds``.

13.7 Model
----------

``model/aaf4.va`` follows the state equations with four single-pole op-amps, the nine resistor
strings and the trimmed capacitance, for OpenVAF. Each string is a tee with two thirds of its body
capacitance in the middle, the capacitance per kohm that the resistor deck of aafnet4 measures from
the phase of rf12 (42 units), given per kohm because every string is made of the same unit. The model bench fits the op-amps at aaf4's bias, the trim capacitor and the network at
each corner, exactly as for ``aaf``. Its cutoff lies -1.54 to -0.93 % from the extracted filter's,
and its attenuation at 2 MHz is at least 71.9 dB (model against extracted blocks, run ``ci-b88a4c2``).

13.8 Supply rejection and start-up under mismatch, both filters
---------------------------------------------------------------

The specification sets no supply-rejection limit. ``make psrr`` puts 20 mV on vdd at 10 kHz and
1 MHz at typ, with the nominal filter and three fixed-seed mismatch samples, and gives each output
in dB under the 20 mV (extracted blocks, ``doc/psrr.md``, run ``psrr-b88a4c2``):

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Filter
     - Differential, 10 kHz
     - Differential, 1 MHz
     - Common mode, 10 kHz
     - Common mode, 1 MHz
   * - aaf, nominal
     - 118.7
     - 102.6
     - 54.3
     - 15.8
   * - aaf, worst of 3 samples
     - 82.0
     - 69.8
     - 53.5
     - 15.8
   * - aaf4, nominal
     - 115.3
     - 87.7
     - 51.9
     - 12.5
   * - aaf4, worst of 3 samples
     - 80.8
     - 59.6
     - 51.8
     - 12.5

A matched filter passes no supply ripple to its differential output; the samples' mismatch lets
through at most 1.8 uV of the 20 mV at 10 kHz and 21 uV at 1 MHz. The output common mode follows
the supply 52 to 54 dB down at 10 kHz but only 12.5 to 16 dB down at 1 MHz, beyond the common-mode
loops' crossover (3 to 5 MHz): an ADC that samples differentially rejects it, but a supply with
1 MHz ripple moves the common mode of the sampled pair by a quarter of the ripple.

``make startup-mismatch`` ramps the supply of both filters from 0 V at slow_cold with every node at
0 V, nominal and with ten fixed-seed mismatch samples (extracted blocks,
``doc/startup_mismatch.md``, run ``startup-mismatch-b88a4c2``).
The nominal filters settle within 5 mV in 0.75 us (aaf) and 0.82 us (aaf4). Nine samples of aaf
settle within 0.71 to 1.14 us and eight of aaf4 within 0.82 to 2.47 us. Sample 10 of aaf and
samples 4 and 5 of aaf4 end their runs 6.3, 5.4 and 5.2 mV off, which the bench reads as not
settled. Each of the three, run again to 140 us, holds its outputs to the microvolt from 40 to
139 us (sample 10 of aaf from 20 us), with a differential output of 0.22, -1.01 and 2.01 mV and a common mode 6.3, 5.4 and 5.2 mV above
the input's 600 mV: the filters have started, and the misses are the common-mode loops' offset under
mismatch against the bench's 5 mV window (design failure notes, 2.9).

