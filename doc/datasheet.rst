.. ==============================================================================
.. datasheet.rst              Anti-alias filter datasheet
.. ==============================================================================

====================================================
aaf: 250 kHz second-order anti-alias filter, SG13G2
====================================================

1. Description
==============

The ``aaf`` block is a fully differential second-order Butterworth low-pass filter for the input of
a SAR ADC. It is a ladder-to-integrator synthesis of a singly terminated LC low-pass, with the
source resistance of 1 kohm as part of the termination. Two active-RC integrators realise the state
equations

.. code-block:: text

   V1 = (Vi - V1 - V2) / (s tau1)      tau1 = R1 C1 = 450.2 ns
   V2 =  V1            / (s tau2)      tau2 = R2 C2 = 900.3 ns

with R1 = 50 kohm (49 kohm on chip plus the source), R2 = 100 kohm and C1 = C2 = 9.0 pF at the
centre code. Each integrator uses the same two-stage Miller op-amp with an NMOS input pair and
continuous-time common-mode feedback. A 3-bit binary-weighted cap_cmim bank in each of the four
integrating capacitors scales every capacitor together, so the response stays Butterworth while the
cutoff moves. The code is chosen for each process corner at 27 C and 1.2 V and then held over supply
and temperature.

.. code-block:: text

                 +------------- R1 50k, output feedback (straight) -------------+
                 |     +-- R1 50k, damping (straight) --+                       |
                 v     v                                |                       |
   inp, inn -- R1 49k x --> integrator 1 -------- v1 ---+--- x R2 100k --> integrator 2 --+-- outp, outn
   (1k source)            op-amp 1, 2 trimcaps                      op-amp 2, 2 trimcaps   2 pF each

   inp, inn -- 500k each -- vcm of both op-amps         x : crossed pair of wires
   ibias -- bias -- ib1, ib2                            trim2..trim0 -- all four trimcaps

Every figure in this datasheet is tagged with its source and names the run that made it.
**extracted** means that the op-amp in the bench is the netlist that Magic extracted from its drawn
layout (capacitance only), while the bias block, the trim capacitors and the resistor network are
schematic netlists with junction areas and the PDK's estimated wire loads (``cparasitic``).
**schematic** means that every cell is a schematic netlist, and **model** that the figure comes from
the Verilog-A model with the parameters fitted at the same corner.

The runs named here are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - What ran
   * - ``ci-e65ce7f``
     - ``.ci/run`` on a clean clone of commit e65ce7f with an empty HOME, 2026-12-24, 1313 s on 8
       cores: ``signoff run signoff/aaf.toml`` (SIGNOFF PASS, 22 of 22 rows and 3 of 3 faults)
       and ``signoff run signoff/opamp.toml`` (SIGNOFF PASS)
   * - ``budget-4a5935c``
     - ``signoff sim signoff/aaf.toml cutoff`` on tree 4a5935c at typ with ``--at vdd=1.08,1.32``
       and ``--at temp=-40,85``, and with ``--schematic`` at all four corners
   * - ``icmr-9cd10f9``
     - ``make icmr`` on tree 9cd10f9, extracted op-amp, 443 s
   * - ``survey-9cd10f9``
     - ``make survey`` on tree 9cd10f9, schematic, 63 s
   * - ``crossings-8caf139``
     - ``make crossings`` on tree 8caf139, extracted op-amp, 1821 s (crossings record)
   * - ``thd-sweep-669bd20-dirty``
     - ``make thd-sweep`` on tree 669bd20 with its own files not yet committed, extracted op-amp,
       146 s (THD sweep record)
   * - ``trim-table-4a5935c-dirty``
     - ``make trim-table`` on tree 4a5935c with its own files not yet committed, model and
       extracted op-amp, 700 s (trim table record)
   * - ``model-spectra-4a5935c-dirty``
     - ``make model-spectra``, likewise, model and extracted op-amp at typ, 142 s (model spectra
       record)
   * - ``model-offset-4a5935c-dirty``
     - ``make model-offset``, likewise, 1,000 model samples and 30 transistor samples at typ, 628 s
       (model offset record)

The circuit (cells and layout) is the same in every run listed.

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
1 kohm on each side, the load 2 pF on each output and the bias current 5 uA. Every testbench first
runs the trim search at 27 C and 1.2 V on the corner's models and then returns to the corner. The
codes are those that every bench of run ``ci-e65ce7f`` printed.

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
     - 3
   * - slow_cold
     - ss
     - bcs (low R, low C)
     - 1.08 V
     - -40 C
     - 7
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
shortest bench was run there once in run ``crossings-8caf139``, and every binding row held
(crossings record, section 2).

4. Electrical characteristics
=============================

The table gives every binding row of the specification and every stretch and own row of the
sign-off configurations at each corner, from run ``ci-e65ce7f``. It is written by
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
     - 253.1
     - 254.2
     - 252.1
     - 256.6
     - extracted op-amp, ci-e65ce7f
   * - Output offset, mean -/+ 3 sigma, 30 samples
     - -7.5 to 7.5 mV
     - -2.945 / 3.246
     - -2.877 / 3.122
     - -3 / 3.356
     - -2.841 / 3.062
     - extracted op-amp, ci-e65ce7f
   * - CMRR at 10 kHz, worst of 30 samples
     - at least 45 dB
     - 75.55
     - 75.41
     - 76.64
     - 78.91
     - extracted op-amp, ci-e65ce7f
   * - THD, 0.8 Vppd at 20 kHz
     - at most -60 dBc
     - not run
     - -103.4
     - not run
     - not run
     - extracted op-amp, ci-e65ce7f
   * - Phase margin, op-amp 1 loop
     - at least 55 deg
     - 82.54
     - 77.33
     - 87.11
     - 90.41
     - extracted op-amp, ci-e65ce7f
   * - Phase margin, op-amp 2 loop
     - at least 55 deg
     - 70.83
     - 65.78
     - 75.45
     - 79.1
     - extracted op-amp, ci-e65ce7f
   * - Phase margin, CM loop 1
     - at least 45 deg
     - 65.79
     - 62.33
     - 69.15
     - 71.32
     - extracted op-amp, ci-e65ce7f
   * - Phase margin, CM loop 2
     - at least 45 deg
     - 59.89
     - 55.91
     - 63.67
     - 65.19
     - extracted op-amp, ci-e65ce7f
   * - Output noise, 1 kHz to 1 MHz
     - at most 100 uV
     - 62.94
     - not run
     - not run
     - not run
     - extracted op-amp, ci-e65ce7f
   * - Supply power
     - at most 360 uW
     - 261.9
     - not run
     - not run
     - not run
     - extracted op-amp, ci-e65ce7f
   * - Two-tone rejection, 20 kHz less 1 MHz, at typ
     - at least 20 dB
     - 24.49
     - not run
     - not run
     - not run
     - extracted op-amp, ci-e65ce7f
   * - Two-tone rejection, 20 kHz less 1 MHz
     - at least 20 dB
     - 24.49
     - 24.26
     - 24.71
     - 24.23
     - extracted op-amp, ci-e65ce7f
   * - Start-up settling
     - at most 50 us
     - 0.8329
     - 0.7358
     - 0.9174
     - 0.9139
     - extracted op-amp, ci-e65ce7f
   * - Model cutoff against the extracted filter
     - -3 to 3 %
     - -0.836
     - -0.604
     - -1.058
     - -0.771
     - model against extracted, ci-e65ce7f
   * - Output offset within 4 mV (stretch)
     - -4 to 4 mV
     - -2.945 / 3.246
     - -2.877 / 3.122
     - -3 / 3.356
     - -2.841 / 3.062
     - extracted op-amp, ci-e65ce7f
   * - Attenuation at 2 MHz on the model (stretch)
     - at least 34 dB
     - 36.7
     - 36.4
     - 36.99
     - 36.35
     - model, ci-e65ce7f
   * - Passband peaking
     - at most 0.3 dB
     - 0.0266
     - 0.0154
     - 0.0399
     - 0.0212
     - extracted op-amp, ci-e65ce7f
   * - Passband gain at 1 kHz
     - -0.3 to 0.3 dB
     - -0.0267
     - -0.0497
     - -0.0076
     - -0.0067
     - extracted op-amp, ci-e65ce7f
   * - Model cutoff at the searched code
     - 235 to 265 kHz
     - 251
     - 252.7
     - 249.5
     - 254.6
     - model, ci-e65ce7f
   * - Phase margin, op-amp 2 loop, sampling capacitor open
     - at least 55 deg
     - 80.92
     - 75.94
     - 85.27
     - 88.99
     - extracted op-amp, ci-e65ce7f
   * - Phase margin, CM loop 2, sampling capacitor open
     - at least 45 deg
     - 65.74
     - 62.26
     - 69.12
     - 71.35
     - extracted op-amp, ci-e65ce7f
   * - Downward gain margin, CM loop 1
     - at least 20 dB
     - 36.16
     - 35.57
     - 37.04
     - 37.03
     - extracted op-amp, ci-e65ce7f
   * - Downward gain margin, CM loop 2
     - at least 20 dB
     - 42.88
     - 37.81
     - 44.69
     - 42.54
     - extracted op-amp, ci-e65ce7f
   * - Start-up settling, fast devices at 1.08 V
     - at most 50 us
     - not run
     - not run
     - 0.9131
     - 0.9103
     - extracted op-amp, ci-e65ce7f
   * - Op-amp input offset sigma, 30 samples (stretch)
     - at most 0.38 mV
     - 0.3926
     - not run
     - not run
     - not run
     - extracted op-amp, ci-e65ce7f
   * - Op-amp input noise at 100 kHz (stretch)
     - at most 20 nV/rtHz
     - 15.4
     - 12.48
     - 17.94
     - 11.7
     - extracted op-amp, ci-e65ce7f
   * - Op-amp loop crossover in integrator 1 (stretch)
     - at least 10 MHz
     - 13.3
     - 17.45
     - 10.88
     - 20.52
     - extracted op-amp, ci-e65ce7f
   * - Op-amp phase margin in integrator 1 (stretch)
     - at least 62 deg
     - 83.49
     - 78.37
     - 87.96
     - 91.78
     - extracted op-amp, ci-e65ce7f
   * - Loop gain of integrator 2 at 20 kHz (stretch)
     - at least 35 dB
     - 36.65
     - 37.83
     - 35.55
     - 39.5
     - extracted op-amp, ci-e65ce7f
   * - Bias block and both op-amps (stretch)
     - at most 225 uA
     - 218.4
     - 206.1
     - 230.4
     - 220.1
     - extracted op-amp, ci-e65ce7f
   * - 4 Cu trim switch at 1.08 and 1.32 V (stretch)
     - at most 2100 ohm
     - 162.5
     - 1602
     - 63.46
     - 111.6
     - extracted op-amp, ci-e65ce7f
   * - Output noise of the resistors (stretch)
     - at most 52 uV
     - 51.92
     - not run
     - not run
     - not run
     - extracted op-amp, ci-e65ce7f
   * - Output noise of op-amp 1 (stretch)
     - at most 38 uV
     - 28.68
     - not run
     - not run
     - not run
     - extracted op-amp, ci-e65ce7f
   * - Output noise of op-amp 2 (stretch)
     - at most 38 uV
     - 21.04
     - not run
     - not run
     - not run
     - extracted op-amp, ci-e65ce7f
   * - Op-amp phase margin in integrator 1
     - at least 55 deg
     - 83.49
     - 78.37
     - 87.96
     - 91.78
     - extracted, ci-e65ce7f
   * - N+ to substrate tie, farthest point
     - at most 20 um
     - 10.95
     - 10.95
     - 10.95
     - 10.95
     - layout, ci-e65ce7f
   * - Gaps under the wide-metal spacing rules
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - layout, ci-e65ce7f

.. characteristics: end

Every binding row holds at every corner, and so do the own rows. Two stretch rows, design targets
that gate nothing, are missed. The op-amp input offset sigma reads 0.393 mV against 0.38 mV;
its bench holds op-amp 1 in the first integrator's resistor network, so the figure includes that
network's mismatch, and the filter's offset row holds with half its range to spare. The supply
current of the bias block and both op-amps reads 230.4 uA at fast_hot against 225 uA, and
the power row holds at typ. At the crossings (run ``crossings-8caf139``) the supply current reaches
229.9 uA at ff, 85 C, 1.32 V, the loop gain of integrator 2 at 20 kHz falls to 34.2 dB at ff, 85 C,
1.08 V and 34.9 dB at tt, 85 C, and the CM loop 2 margin is 54.2 deg at ff, 85 C, 1.32 V against
its row of 45 deg. Both misses are listed in ``signoff/pending``.

The filter has no logic that acts during a run. The trim word is a set of static pins, decoded by
inverters inside each trim capacitor, so no logic bench, reset test or digital flow applies, and
the trim is checked through the trim search that every bench runs and through the trimcap bench.

The input common-mode range below was measured in run ``icmr-9cd10f9`` (``benches/icmr.sp``,
extracted op-amp). The input common mode ramps at 1 mV/us, up to the supply and down to ground,
under a 100 mVpp differential tone at 100 kHz. The range ends where the output common mode leaves
the input common mode by more than 50 mV or the tone's gain moves by more than 1 dB.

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
at the corner it runs. It runs the op-amp deck on the extracted op-amp and reads the DC gain and
gain-bandwidth from a single-pole fit to its open-loop gain (``aafmeas/fit.py``) and the input noise
density and flicker corner from its ``.noise``. It runs the trimcap deck for the capacitance at each
code and the resistor deck for the network at the corner's temperature. It then runs the
transistor cutoff deck, whose shared trim search picks the code, runs the model at that code and
prints both cutoffs. Nothing is shared between corners or cached. The parameters fitted in run
``ci-e65ce7f`` are given below.

.. model parameters: begin

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter, run ci-e65ce7f
     - typ
     - slow_cold
     - fast_hot
     - fast_cold
   * - Trim code from the search
     - 3
     - 7
     - 0
     - 0
   * - Op-amp DC gain (dB)
     - 59.0
     - 59.1
     - 58.9
     - 64.1
   * - Op-amp gain-bandwidth (MHz)
     - 16.55
     - 21.70
     - 13.42
     - 19.74
   * - Op-amp input noise, white (nV/rtHz)
     - 15.4
     - 12.5
     - 17.9
     - 11.7
   * - Op-amp flicker corner (kHz)
     - 24.8
     - 26.3
     - 23.7
     - 25.0
   * - Fixed capacitance (pF)
     - 7.411
     - 6.673
     - 8.150
     - 8.146
   * - Bit 0 capacitance (pF)
     - 0.5294
     - 0.4766
     - 0.5821
     - 0.5819
   * - Bit 1 capacitance (pF)
     - 1.0587
     - 0.9532
     - 1.1643
     - 1.1637
   * - Bit 2 capacitance (pF)
     - 2.1174
     - 1.9064
     - 2.3285
     - 2.3274
   * - Input resistor, on chip (kohm)
     - 49.00
     - 43.68
     - 54.50
     - 53.38
   * - Damping resistor (kohm)
     - 50.00
     - 44.57
     - 55.61
     - 54.47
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
     - 251.00
     - 252.71
     - 249.47
     - 254.58
   * - Transistor cutoff (kHz)
     - 253.12
     - 254.25
     - 252.14
     - 256.56
   * - Model against transistors (%)
     - -0.84
     - -0.60
     - -1.06
     - -0.77
   * - Model attenuation at 2 MHz (dB)
     - 36.7
     - 36.4
     - 37.0
     - 36.4

.. model parameters: end

The planted fault ``trim_bit2_on_trim1`` drives the bit 2 switches of every trim capacitor from
trim1. The trimcap deck then finds bit 1 worth 6 Cu and bit 2 nothing, the fitted capacitance
carries that into the model, and the own row model_fc fails at typ, where no code lands near 250
kHz. A model bench run at typ on a copy of tree 4a5935c with the patch applied gave 213.1 kHz with
code 6, the transistors 214.5 kHz. In run ``ci-e65ce7f`` signoff applied the patch itself and
model_fc failed at typ with 213.1 kHz (codes 0 to 7 reach 14, 15, 20 and 21 Cu only), so the fault
was caught.

6. Typical curves
=================

The transistor curves are drawn by ``doc/plots.py`` from the data files of run ``ci-e65ce7f``, and
the response over codes from the typ model parameters of the same run.

.. figure:: figures/response.png

   Differential response after trim at each corner, extracted op-amp, run ``ci-e65ce7f``.

.. figure:: figures/response_codes.png

   Response at every code at typ, model with the parameters of run ``ci-e65ce7f``.

.. figure:: figures/model_noise.png

   Output noise density at typ, model against the extracted op-amp's ``.noise``, run
   ``model-spectra-4a5935c-dirty``.

.. figure:: figures/model_stopband.png

   Response to 20 MHz at typ, model against the extracted op-amp, run
   ``model-spectra-4a5935c-dirty``. Above 2 MHz the model attenuates up to 5.5 dB more.

.. figure:: figures/thd_spectrum.png

   Output spectrum of a 0.8 Vppd 20 kHz output at slow_cold, extracted op-amp, run ``ci-e65ce7f``.

.. figure:: figures/thd_sweep.png

   THD against output amplitude at 5 to 100 kHz, slow_cold, extracted op-amp, run
   ``thd-sweep-669bd20-dirty``. THD stays below -90 dBc up to 1.2 Vppd at every tone.

.. figure:: figures/two_tone.png

   Two-tone transient at typ, 0.2 V differential at 20 kHz and at 1 MHz, extracted op-amp, run
   ``ci-e65ce7f``.

7. Error budgets
================

The cutoff, offset and noise budgets below split each figure into its shares. Every share names
the run or the model it comes from, and the design targets are those of the plan.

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
     - +0.4 % (typ), +0.1 % (slow_cold), +0.9 % (fast_hot, fast_cold) on the model; +1.2, +0.9
       and +1.8 % on the transistors
     - model, run ``trim-table-4a5935c-dirty``; extracted op-amp, trim search of run
       ``budget-4a5935c``
   * - Temperature, -40 to 85 C
     - +-1.1 %
     - +0.8 % at -40 C and -1.0 % at 85 C (typ, code 3)
     - extracted op-amp, run ``budget-4a5935c``; the model gives +0.9 and -1.2 %
   * - Supply, 1.08 to 1.32 V
     -
     - -0.05 % at 1.08 V, +0.04 % at 1.32 V (typ)
     - extracted op-amp, run ``budget-4a5935c``
   * - Op-amp gain-bandwidth
     - +1 %, absorbed by the trim
     - +0.51 % (typ), +0.31 % (slow_cold), +0.65 % (fast_hot), +0.53 % (fast_cold)
     - model with the fitted op-amps against ideal ones, parameters of run ``ci-e65ce7f``
   * - Extraction of the op-amp
     -
     - +0.03 to +0.05 % at every corner
     - extracted op-amp in run ``ci-e65ce7f`` against the schematic op-amp in run ``budget-4a5935c``
   * - Switch resistance
     - 0.3 %
     - below 0.1 %
     - analysis: the 4 Cu group's 1.6 kohm (slow_cold, 1.08 V, run ``ci-e65ce7f``) gives a loss
       tangent of omega R C4 (C4 / C) = 0.0009 at 250 kHz, which moves the cutoff by far less

The transistor cutoff lies 0.6 to 1.1 % above the model's at every corner and temperature (trim
table). The model holds the fitted op-amps, resistors and capacitors but not the summing-node and
output parasitics of the transistor filter, and the row model_cutoff allows 3 %.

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
     - 3 x 0.393 mV = 1.18 mV
     - extracted op-amp, row opamp_offset_sigma of run ``ci-e65ce7f`` (it holds the first
       integrator's resistor mismatch too)
   * - Op-amp 2, gain 1
     - 0.38 mV
     - 0.393 mV, taken equal to op-amp 1's
     - as above
   * - Resistors
     -
     - below 0.01 mV
     - analysis: 0.05 % unit spread times the 2 mV common-mode error
   * - Sum in power
     - 1.20 mV (4.0 mV at 3 sigma with the estimate's spread)
     - 1.24 mV; 1.227 mV over 1,000 model samples
     - analysis; model, run ``model-offset-4a5935c-dirty``
   * - Filter, 30 samples
     - 2.5 mV (7.5 mV row at 3 sigma)
     - 1.03 mV at typ
     - extracted op-amp, row offset of run ``ci-e65ce7f``

The output noise at typ splits as follows. The shares are the figures of the noise bench of run
``ci-e65ce7f`` (rows noise_resistors, noise_op1 and noise_op2), summed from the individual noise
sources of the integrated ``.noise`` plot. They add in power to the total, and the rest is the bias
block and the trim switches.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (uVrms)
     - Extracted op-amp (uVrms)
     - Model, run ``model-spectra-4a5935c-dirty`` (uVrms)
   * - Resistors, including the 1 kohm source
     - 52
     - 51.9
     - 51.7
   * - Op-amp 1
     - 54 for both op-amps
     - 28.7
     - 30.2
   * - Op-amp 2
     -
     - 21.0
     - 20.4
   * - Bias and trim switches
     -
     - 1.0
     - not modelled
   * - Total
     - 75 (row 100)
     - 62.9
     - 63.2

8. Trim
=======

Each trimcap holds 14 fixed units and 1, 2 and 4 switched units of Cu = 529 fF, so
C(code) = Cu (14 + code) runs from 7.41 to 11.12 pF at typ. A switched unit is carried by a PMOS
of 44 um on the op-amp input side with an NMOS of 4 um in parallel, which holds the switch at
1.32 V, and a small transmission gate ties the free plate of an open unit to the op-amp output. The
trim search in ``benches/trim.inc`` keeps the code whose -3 dB point at 27 C and 1.2 V lies nearest
to 250 kHz. At the passive corners the search uses the end codes: code 7 where rppd and cap_cmim
are both low (bcs, slow_cold) and code 0 where both are high (wcs, fast_hot and fast_cold). No code
is left beyond them, so a process spread past the kit's bcs and wcs corners cannot be trimmed back
into the cutoff row. The trim pins default to code 3 when left open (section 2). The trim table
record gives the model's cutoff at every code, corner and temperature
against the transistors at the searched code. The residual there stays within +1.83 % and -1.11 %
of 250 kHz, and the model lies 0.60 to 1.06 % below the transistors.

.. figure:: figures/trim_table.png

   Model cutoff against code at each corner, 27 C, run ``trim-table-4a5935c-dirty``.

9. Layout
=========

The four leaf blocks are drawn by one short gdstk script each (``layout/opamp.py``,
``layout/bias.py``, ``layout/trimcap.py``, ``layout/aafnet.py``), placed and wired by hand-written
coordinates on the kit's PCells (``layout/devices.py``). The drawing steps that they share (boxes,
wires, vias, ties, labels, rows with dummies) are in ``layout/draw.py``. Every port is labelled on
metal in each block's top cell. The blocks and their sizes are listed below. The filter's top level
(the wires between the blocks) is not drawn, and the benches keep estimated loads for it.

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
``signoff/trimcap.toml``, ``signoff/aafnet.toml``, ``signoff/opamp.toml``) in run RUN_NAME. In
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

Run SURVEY_RUN printed the saturation margin (VDS less VDsat) of every MOS device at every corner,
on the schematic. Every judged device is saturated at every corner. The devices that keep less than
50 mV at some corner are listed below, and no row moves with them. The trim switches and ties, the
trim drivers, the op-amp's start-up devices and the trim pin pulls work at a rail or in triode and
are not judged.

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
