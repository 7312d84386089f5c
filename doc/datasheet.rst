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

Every figure in this datasheet is tagged with its source and names the run that made it.
**extracted** means that the op-amp in the bench is the netlist that Magic extracted from its drawn
layout (capacitance only), while the bias block, the trim capacitors and the resistor network are
schematic netlists with junction areas and the PDK's estimated wire loads (``cparasitic``).
**schematic** means that every cell is a schematic netlist. No Verilog-A model exists yet.

The runs named here are:

- ``ci-9cd10f9``: ``.ci/run`` on a clean clone of commit 9cd10f9 with an empty HOME, 2026-12-24,
  1557 s on 8 cores; it ran ``signoff run signoff/aaf.toml`` (SIGNOFF OPEN, only the model cutoff
  failing) and ``signoff run signoff/opamp.toml`` (SIGNOFF PASS).
- ``icmr-9cd10f9``: ``make icmr`` on tree 9cd10f9, extracted op-amp, 443 s.
- ``survey-9cd10f9``: ``make survey`` on tree 9cd10f9, schematic, 63 s.
- ``crossings-8caf139``: ``make crossings`` on tree 8caf139, extracted op-amp, 1821 s (recorded in
  ``doc/crossings.md``, the circuit unchanged since).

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
     - static cutoff code, CMOS levels, trim2 the MSB, code 3 the centre
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

3. Conditions
=============

The sign-off corners are given in the table below; the input common mode is 0.6 V, the source
1 kohm on each side, the load 2 pF on each output and the bias current 5 uA. Every testbench first
runs the trim search at 27 C and 1.2 V on the corner's models and then returns to the corner. The
codes are those that every bench of run ``ci-9cd10f9`` printed.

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
shortest bench was run there once in run ``crossings-8caf139``, and every binding row held (see the
crossings record, section 2).

4. Electrical characteristics
=============================

The figures below come from run ``ci-9cd10f9`` (``signoff run signoff/aaf.toml``), read from its
``spec/values.csv``, with the **extracted** op-amp in every bench. The offset and CMRR rows are
taken over 30 fixed-seed mismatch samples at each corner. Rows marked own row are the project's own
additions to the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12

   * - Parameter
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - fast_cold
   * - Cutoff after trim (kHz)
     - 235 to 265
     - 253.12
     - 254.25
     - 252.14
     - 256.56
   * - Passband gain at 1 kHz (dB), own row
     - within 0.3
     - -0.027
     - -0.050
     - -0.008
     - -0.007
   * - Passband peaking (dB), own row
     - at most 0.3
     - 0.027
     - 0.015
     - 0.040
     - 0.021
   * - Output offset, mean -/+ 3 sigma (mV)
     - within 7.5
     - -2.94 / 3.25
     - -2.88 / 3.12
     - -3.00 / 3.36
     - -2.84 / 3.06
   * - CMRR at 10 kHz, worst / best sample (dB)
     - at least 45
     - 75.6 / 93.1
     - 75.4 / 96.1
     - 76.6 / 99.1
     - 78.9 / 96.2
   * - THD, 0.8 Vppd at 20 kHz (dBc)
     - at most -60
     - not run
     - -103.4
     - not run
     - not run
   * - Phase margin, op-amp 1 loop (deg)
     - at least 55
     - 82.5
     - 77.3
     - 87.1
     - 90.4
   * - Phase margin, op-amp 2 loop (deg)
     - at least 55
     - 70.8
     - 65.8
     - 75.5
     - 79.1
   * - Phase margin, CM loop 1 (deg)
     - at least 45
     - 65.8
     - 62.3
     - 69.2
     - 71.3
   * - Phase margin, CM loop 2 (deg)
     - at least 45
     - 59.9
     - 55.9
     - 63.7
     - 65.2
   * - Phase margin, op-amp 2 loop, sampling capacitor open (deg), own row
     - at least 55
     - 80.9
     - 75.9
     - 85.3
     - 89.0
   * - Phase margin, CM loop 2, sampling capacitor open (deg), own row
     - at least 45
     - 65.7
     - 62.3
     - 69.1
     - 71.3
   * - Downward gain margin, CM loop 1 (dB), own row
     - at least 20
     - 36.2
     - 35.6
     - 37.0
     - 37.0
   * - Downward gain margin, CM loop 2 (dB), own row
     - at least 20
     - 42.9
     - 37.8
     - 44.7
     - 42.5
   * - Output noise, 1 kHz to 1 MHz (uVrms)
     - at most 100
     - 62.9
     - not run
     - not run
     - not run
   * - Supply power (uW)
     - at most 360
     - 261.9
     - not run
     - not run
     - not run
   * - Two-tone rejection, 20 kHz less 1 MHz (dB)
     - at least 20
     - 24.49
     - 24.26
     - 24.71
     - 24.23
   * - Start-up settling (us)
     - at most 50
     - 0.83
     - 0.74
     - 0.92
     - 0.91
   * - Start-up settling at 1.08 V (us), own row
     - at most 50
     - not run
     - not run
     - 0.91
     - 0.91


The rows that the specification states at one corner (THD at slow_cold, noise and power at typ)
were run only there. The offset's mean and sigma follow from the 3-sigma bounds: the mean is 0.11 to
0.18 mV and the sigma 0.98 to 1.06 mV over the four corners.

The op-amp figures below come from the op-amp testbench of the same run (``benches/opamp.sp``,
stretch rows of ``signoff/aaf.toml``), with the extracted op-amp in an integrator loaded as op-amp
1 is loaded in the filter, and from the trim-capacitor bench. The offset sigma comes from
``benches/opamp_offset.sp`` over 30 fixed-seed samples at typ. These rows are design targets, not
limits of the specification.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12

   * - Parameter
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - fast_cold
   * - Loop crossover (MHz)
     - at least 10
     - 13.3
     - 17.4
     - 10.9
     - 20.5
   * - Phase margin in the integrator (deg)
     - at least 62
     - 83.5
     - 78.4
     - 88.0
     - 91.8
   * - Loop gain of integrator 2 at 20 kHz (dB)
     - at least 35
     - 36.6
     - 37.8
     - 35.5
     - 39.5
   * - Input noise at 100 kHz (nV/rtHz)
     - at most 20
     - 15.4
     - 12.5
     - 17.9
     - 11.7
   * - Input offset sigma, 30 samples (mV)
     - at most 0.38
     - 0.393
     - not run
     - not run
     - not run
   * - Bias block and both op-amps (uA)
     - at most 225
     - 218.4
     - 206.1
     - 230.4
     - 220.1
   * - Trim switch at 1.08 V (ohm)
     - at most 2100
     - 163
     - 1602
     - 63
     - 112
   * - Trim switch at 1.32 V (ohm)
     - at most 2100
     - 111
     - 289
     - 55
     - 84


The op-amp input offset sigma misses its budget of 0.38 mV by 3 %; the filter's offset row holds
with more than half its range to spare. The supply current misses its 225 uA target at fast_hot by
2.4 %; the power row holds with 98 uW of margin at typ. At the crossings (run ``crossings-8caf139``)
the supply current reaches 229.9 uA at ff, 85 C, 1.32 V, the loop gain of integrator 2 at 20 kHz
falls to 34.2 dB at ff, 85 C, 1.08 V and 34.9 dB at tt, 85 C, and the CM loop 2 margin is 54.2 deg at
ff, 85 C, 1.32 V against its row of 45 deg.

The drawn op-amp has its own configuration, ``signoff/opamp.toml``, judged in run ``ci-9cd10f9``
(SIGNOFF PASS): DRC without errors, LVS matched, capacitance-only extraction, and the figures
below on the extracted op-amp or the drawn layout.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Figure
     - Source
   * - Phase margin of the op-amp loaded as op-amp 1 (deg)
     - at least 55
     - 78.4 (slow_cold) to 91.8 (fast_cold)
     - extracted
   * - Farthest point of N+ outside an NWell from a substrate tie (um), own rule script
     - at most 20
     - 10.95
     - layout
   * - Gaps narrower than the wide-metal spacing rules, own rule script
     - 0
     - 0
     - layout

5. Input common-mode range
==========================

The input common-mode range below comes from run ``icmr-9cd10f9`` (``benches/icmr.sp``, extracted
op-amp). The input common mode ramps at 1 mV/us, up to the supply and down to ground, under a
100 mVpp differential tone at 100 kHz; the range ends where the output common mode leaves the input
common mode by more than 50 mV or the tone's gain moves by more than 1 dB.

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

The filter is specified at an input common mode of 0.6 V; the range leaves at least 265 mV on each
side of it at slow_cold.

6. Budgets
==========

The output noise at typ splits as follows. The shares are the figures of the noise bench of run
``ci-9cd10f9`` (rows noise_resistors, noise_op1 and noise_op2 of ``signoff/aaf.toml``), summed from
the individual noise sources of the integrated ``.noise`` plot; they add in power to the total, and
the rest is the bias block and the trim switches.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (uVrms)
     - Extracted op-amp (uVrms)
   * - Resistors, including the 1 kohm source
     - 52
     - 51.9
   * - Op-amp 1
     - 54 for both op-amps
     - 28.7
   * - Op-amp 2
     -
     - 21.0
   * - Bias and trim switches
     -
     - 1.0
   * - Total
     - 75 (row 100)
     - 62.9

The budgets of the cutoff and the offset wait for the Verilog-A model, which will carry the shares.

7. Typical curves
=================

The curves are drawn by ``doc/plots.py`` from the data files of run ``ci-9cd10f9``.

.. figure:: figures/response.png

   Differential response after trim at each corner, extracted op-amp, run ``ci-9cd10f9``.

.. figure:: figures/two_tone.png

   Two-tone transient at typ, 0.2 V differential at 20 kHz and at 1 MHz, extracted op-amp, run
   ``ci-9cd10f9``.

.. figure:: figures/thd_spectrum.png

   Output spectrum of a 0.8 Vppd 20 kHz output at slow_cold, extracted op-amp, run ``ci-9cd10f9``.

8. Trim
=======

Each trimcap holds 14 fixed units and 1, 2 and 4 switched units of Cu = 529 fF, so
C(code) = Cu (14 + code) runs from 7.41 to 11.12 pF at typ. A switched unit is carried by a PMOS
of 44 um on the op-amp input side with an NMOS of 4 um in parallel, which holds the switch at
1.32 V, and a small transmission gate ties the free plate of an open unit to the op-amp output. The
trim search in ``benches/trim.inc`` keeps the code whose -3 dB point at 27 C and 1.2 V lies nearest
to 250 kHz.

9. Layout
=========

The op-amp with its CMFB is drawn by ``layout/opamp.py`` (gdstk, hand-written coordinates) on the
kit's PCells (``layout/devices.py``), 183.5 um by 74.4 um. The input pair is a common-centroid array
of unit fingers with dummies at both ends of every row; tail, mirror and CMFB units stand in rows
with dummies; the two Miller capacitors and the two CM-sense resistors are drawn symmetric. Every
port is labelled on metal in the top cell. The bias block, the trim capacitors and the resistor
network are not drawn.

.. figure:: figures/opamp_layout.png

   The op-amp layout, drawn by ``make layout-png`` from ``build/gds/opamp.gds``.

10. Operating-point survey
==========================

Run ``survey-9cd10f9`` printed the saturation margin (VDS less VDsat) of every MOS device at every
corner, on the schematic. Every op-amp device keeps at least 40.6 mV (the bias sinks xmbp and xmbn
at slow_cold). The bias block's self-biased cascode does not: xmnic sits 84.8 mV below VDsat at
fast_hot, xmni 7.3 mV below, and xmpt, xmp1, xmp2 and xmnt keep only 8 to 16 mV. The survey shows
5.0 uA through xmni and xmnic at every corner and no row moves with it; the item stays open in
``signoff/pending``.

11. Records
===========

The review findings with their coverage are in the design review record, the design failures met
and their fixes in the design failure notes, and the block benches at the crossings in the
crossings record (``doc/design_review.rst``, ``doc/failures.rst``, ``doc/crossings.md``).
