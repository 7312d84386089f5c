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

Every figure in this datasheet is tagged with its source. At this stage all figures are
**schematic**: the cells are simulated as SPICE netlists with junction areas and estimated wire loads
(the PDK's ``cparasitic``). No layout is drawn and no model exists yet.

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

The sign-off corners are given in the table below. Every testbench first runs the trim search at
27 C and 1.2 V on the corner's models and then returns to the corner.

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
     - low R, low C
     - 1.08 V
     - -40 C
     - 7
   * - fast_hot
     - ff
     - high R, high C
     - 1.32 V
     - 85 C
     - 0

4. Electrical characteristics
=============================

The figures below come from one ``signoff run signoff/aaf.toml`` on the schematic, read from its
``spec/values.csv``. The offset and CMRR rows are taken over 30 fixed-seed mismatch samples at each
corner, and their spread was summarised by ``python3 -m aafmeas.stats`` on the same run folder.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Parameter
     - Limit
     - typ
     - slow_cold
     - fast_hot
   * - Cutoff after trim (kHz)
     - 235 to 265
     - 252.21
     - 253.46
     - 250.98
   * - Passband gain at 1 kHz (dB)
     - within 0.3
     - -0.027
     - -0.049
     - -0.009
   * - Passband peaking (dB)
     - below 0.3
     - 0.016
     - 0.008
     - 0.024
   * - Output offset, mean (mV)
     -
     - -0.08
     - -0.09
     - -0.08
   * - Output offset, sigma (mV)
     -
     - 0.96
     - 0.89
     - 1.00
   * - Output offset, 3 sigma bound (mV)
     - within 7.5
     - -2.95
     - -2.75
     - -3.07
   * - CMRR at 10 kHz, worst sample (dB)
     - at least 45
     - 75.1
     - 74.4
     - 73.2
   * - THD, 0.8 Vppd at 20 kHz (dBc)
     - at most -60
     - not run
     - -103.8
     - not run
   * - Phase margin, op-amp 1 loop (deg)
     - at least 55
     - 78.8
     - 67.5
     - 85.7
   * - Phase margin, op-amp 2 loop (deg)
     - at least 55
     - 69.0
     - 61.7
     - 74.6
   * - Phase margin, CM loop 1 (deg)
     - at least 45
     - 72.7
     - 69.4
     - 75.9
   * - Phase margin, CM loop 2 (deg)
     - at least 45
     - 65.0
     - 60.9
     - 68.8
   * - Output noise, 1 kHz to 1 MHz (uVrms)
     - at most 100
     - 62.7
     - not run
     - not run
   * - Supply power (uW)
     - at most 360
     - 274.2
     - not run
     - not run
   * - Two-tone rejection, 20 kHz less 1 MHz (dB)
     - at least 20
     - 24.42
     - 24.21
     - 24.64
   * - Start-up settling (us)
     - at most 50
     - 0.88
     - 0.78
     - 0.95

The rows that the specification states at one corner (THD, noise, power) were run only there.

5. Budgets
==========

The output noise at typ splits as follows. The shares were summed from the individual noise
sources of the integrated ``.noise`` plot of the same run, and they add in power to the total.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (uVrms)
     - Schematic (uVrms)
   * - Resistors, including the 1 kohm source
     - 52
     - 51.8
   * - Op-amp 1
     - 54 for both op-amps
     - 29.2
   * - Op-amp 2
     -
     - 20.0
   * - Bias and trim switches
     -
     - 1.1
   * - Total
     - 75 (row 100)
     - 62.7

The op-amp figures below come from the op-amp testbench of the same run (``benches/opamp.sp``,
stretch rows of ``signoff/aaf.toml``). The op-amp sits in an integrator with the filter's resistors
and 9 pF capacitor.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Target
     - typ
     - slow_cold
     - fast_hot
   * - Loop crossover (MHz)
     - at least 10
     - 20.5
     - 27.2
     - 17.0
   * - Phase margin in the integrator (deg)
     - at least 62
     - 73.4
     - 66.2
     - 78.4
   * - Loop gain of integrator 2 at 20 kHz (dB)
     - at least 35
     - 37.8
     - 39.0
     - 36.2
   * - Input noise at 100 kHz (nV/rtHz)
     - at most 20
     - 15.2
     - 12.1
     - 17.9
   * - Bias block and both op-amps (uA)
     - 225
     - 228.6
     - 225.8
     - 234.6
   * - 4 Cu switch with 50 mV threshold allowance (ohm)
     - at most 2100
     - 208
     - 1633
     - 89

The supply current exceeds its design target of 225 uA by up to 4 % and the power row still holds
with 86 uW of margin at typ. The input noise at 1 kHz is 81 to 113 nV/rtHz in the op-amp testbench,
so the flicker corner lies near 40 kHz rather than below the 5 kHz target. The PMOS loads dominate
it, and the noise row holds with the measured op-amp share.

6. Typical curves
=================

The curves are drawn by ``doc/plots.py`` from the data files of the same sign-off run.

.. figure:: figures/response.png

   Differential response after trim at each corner, schematic.

.. figure:: figures/two_tone.png

   Two-tone transient at typ, 0.2 V differential at 20 kHz and at 1 MHz, schematic.

.. figure:: figures/thd_spectrum.png

   Output spectrum of a 0.8 Vppd 20 kHz output at slow_cold, schematic.

7. Trim
=======

Each trimcap holds 14 fixed units and 1, 2 and 4 switched units of Cu = 529 fF, so
C(code) = Cu (14 + code) runs from 7.41 to 11.12 pF at typ. A switched unit is carried by a PMOS
of 44 um on the op-amp input side, and a small transmission gate ties the free plate of an open unit
to the op-amp output. The trim search in ``benches/trim.inc`` keeps the code whose -3 dB point at
27 C and 1.2 V lies nearest to 250 kHz.
