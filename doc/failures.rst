.. ==============================================================================
.. failures.rst               Design failures met, with cause and fix
.. ==============================================================================

1. Design failures
==================

Each entry records a design step that failed in simulation, its cause and the fix that was kept.

1.1 Trim switch four times too narrow
-------------------------------------

The first estimate of 30 to 35 um for the 4 Cu switch left about 8 kohm at ss, 1.08 V and -40 C once
the 50 mV threshold allowance was applied, against the 2.1 kohm limit. At that corner the PMOS with
its bulk at vdd sits at threshold, and a 10 um device measured 7.9 kohm with its gate at 0 V and
31.8 kohm with it at 50 mV. The switch of one Cu unit is now 44 um in eight 5.5 um fingers, 176 um
for the 4 Cu group, which gives 1.63 kohm with the allowance and 428 ohm without it (trimcap
testbench at slow_cold).

1.2 Narrow switch fingers do not scale with width
-------------------------------------------------

Switches drawn with 2 um fingers had a higher resistance per um of width than 5.5 um fingers, so the
width alone did not predict the on-resistance. The size was rechecked with the 5.5 um fingers that
the cell uses.

1.3 Loop gain of integrator 2 short at 20 kHz
---------------------------------------------

The first op-amp had a DC gain of 55.7 dB, which left 34.2 dB of loop gain in integrator 2 at
20 kHz against the 35 dB target. The NMOS pair at L = 2 um has an intrinsic gain of only about 31.
The pair moved to L = 4 um, the second stage to gm/ID 20 with cascoded NMOS loads, and the Miller
capacitor from 2.9 to 1.8 pF. The op-amp testbench now gives 36.2 to 39.0 dB over the corners.

1.4 Common-mode loop phase margin of 40 degrees
-----------------------------------------------

With five 8/4 um PMOS load units on the CMFB gate, the pole of that gate (1.3 pF on 40 uS) sat near
the crossover, and the common-mode loop of the op-amp testbench had 39.8 degrees. In the filter the
same kind of op-amp first gave 41.8 and 37.4 degrees at typ. The loads became 4/2 um units and the
cms bypass capacitors grew from 97 to 300 fF. The filter now has 60.9
to 75.9 degrees in both common-mode loops.

1.5 Output common mode 6 to 8 mV above vcm
------------------------------------------

A degenerated CMFB pair and the DIBL of the mirror, which made the tail 21.5 uA, left the output
common mode 6 to 8 mV high, more than the 5 mV band of the startup row. A wide 32/0.5 um CMFB pair
without degeneration brought it within 2.4 mV.

1.6 Offset sigma above budget
-----------------------------

With eight pair units per side sigma(Vos) was 0.393 mV against 0.38 mV. Twelve units per side
(576 um2) give 0.32 to 0.34 mV over 30 samples at each corner.

1.7 Testbench faults
--------------------

The following testbench faults were met and fixed.

- An ideal 1 GH inductor for DC feedback stopped the op-amp transient at its first step (timestep
  too small). The op-amp testbench now closes DC feedback through the damping resistor.
- The op-amp testbench's ideal 0.6 V virtual ground held the outputs at 0.6 V while vdd was only
  0.2 V, so a dead op-amp passed the start-up check. The virtual ground is at 0 V during that run.
- With the damping resistors crossed (the R1 fault) the outputs swing rail to rail, and the two-tone
  figure read 65 dB of rejection with +17.4 dB at 20 kHz. The rejection now counts every output
  component other than the 20 kHz tone against the 1 MHz tone, so the faulty filter reads 7.4 dB
  and the correct one 24.4 dB.
- A withheld figure made the post script exit with an error, which the sign-off counts as a crash
  and not as a failed row. The cutoff post now prints its gain and peaking and leaves out only
  fc_khz.
- In ngspice 45 control sections, ``<`` and ``>`` in a ``let`` act as file redirection, so the decks
  use ``lt`` and ``gt``. ``{param}`` and ``echo "$&(expr)"`` are not expanded there. Operating-point
  vectors cannot be indexed. ``.noise`` after a ``save`` list stores nothing.
- The per-device totals of the integrated noise plot are wrong for the PDK's compiled devices (one
  rppd read 34.6 uV where its sources sum to 15.6 uV), and rppd source names hold spaces. The noise
  post sums only the individual sources and reads the raw file by tabs.
- Every ``op`` in a control section opens a new plot, so a ``let`` vector made after one ``op`` is
  gone after the next and the resistor deck's first draft printed nothing. The deck now carries
  each reading to the next plot as a string variable, as the trim search does.

1.8 Common-mode loop phase near -180 degrees at low frequency
-------------------------------------------------------------

The common-mode loop gain measured at the cms-to-cmi break has 35 dB at -179.5 degrees at 1 kHz.
The output common mode returns to the input pairs through the resistor network, which closes an
inner positive loop that the break leaves closed (a break with a large L and C showed cms moving in
phase with cmi, with a gain of 59). The closed loop is stable (its Nyquist plot encircles -1 once
counter-clockwise), but the unwrapped phase can start on either side of 180 degrees, so the
stability testbench wraps the margin into (-180, 180]. The inner loop is kept. The stability bench
now measures how far each common-mode loop gain may fall before the loop turns unstable, and own
rows hold that downward gain margin to 20 dB at every corner (34.7 to 45.1 dB on the schematic,
``signoff sim`` of the stability bench at each corner).

1.9 Flicker corner near 40 kHz
------------------------------

The op-amp's input noise is 12 to 18 nV/rtHz at 100 kHz but 81 to 113 nV/rtHz at 1 kHz, so the
flicker corner lies near 40 kHz against the 5 kHz target. The PMOS loads dominate, because this
PDK's PMOS flicker noise per area is about twice the NMOS figure, and larger loads cost phase in
the common-mode loop and saturation margin at fast_hot (an L = 3 um load left saturation there).
No fix is kept yet. The noise row holds, with 29.2 and 20.0 uVrms from the two op-amps at typ.

1.10 Op-amp 1 under 55 degrees at fast_cold
-------------------------------------------

At ff, 1.32 V and -40 C with rppd and cap_cmim at wcs, op-amp 1 had 51.4 degrees at a 50 MHz
crossover. Above the zero of the 6 kohm nulling resistor the loop gain levels out at gm1 Rz times
the feedback factor, and with the pair's gm highest when cold that level stayed above unity, so the
crossover ran out to the next poles. A sweep of the nulling resistor from 1.8 to 6 kohm at the four
corners (stability bench, schematic) showed the trade: below about 4 kohm op-amp 2 with its 2 pF
lost margin at slow_cold (48 degrees at 2.6 kohm), above about 5 kohm op-amp 1 lost it at
fast_cold. The resistor is now 4.2 kohm and the Miller capacitor 2.3 pF instead of 1.8 pF, which
gave 67 to 92 degrees in the differential loops and 65 to 80 degrees in the common-mode loops at
every corner on the schematic, with and without the 2 pF load (after the changes of 1.12).

1.11 Trim switch weak at 1.32 V
-------------------------------

The PMOS trim switch sized at 1.08 V read 4.47 kohm for the 4 Cu group at ss, -40 C and 1.32 V with
the 50 mV allowance, against 2.1 kohm. Its VSG is held at 0.6 V by the summing node, so a higher
supply only adds back bias. A 4 um NMOS gated by the on signal now sits in parallel with each unit's
PMOS and brings that case to 289 ohm, while 1.08 V stays at 1.60 kohm (trimcap bench at slow_cold,
both supplies).

1.12 Reference cascode and CMFB pair out of saturation
------------------------------------------------------

The operating-point survey showed the op-amp's reference cascode 105 mV below its VDsat at fast_hot
and the CMFB pair 5 mV below it at ff, 85 C, 1.08 V. In the self-biased reference the VDS of the
cascode and of the diode under it add up to the diode's VGS, 259 mV at fast_hot, while their two
VDsat add up to 338 mV. Longer mirror units (4/8 um) raised the VGS but also the VDsat and still
left the cascode 93 mV short. The reference is now a plain diode under the 36 kohm drop, and the
CMFB pair is 8/0.5 um instead of 32/0.5 um, which lowers its tail by 45 mV and gives it 38 mV of
margin at that crossing. The second-stage sinks now run 4 to 9 % below their unit current, and the
output common mode sits 3.8 mV above vcm at typ instead of 1.8 mV.

1.13 Output common mode 5.1 mV high at ff, 85 C, 1.08 V
-------------------------------------------------------

The crossings run (``make crossings``) failed the startup row at ff, 85 C and 1.08 V with low-R,
low-C passives: the output common mode settled 5.25 mV from 0.6 V against the row's 5 mV band. The
narrow 8/0.5 um CMFB pair of 1.12 had raised the static common-mode error from 2.8 to 5.1 mV there.
Most of the error comes from the first-stage loads, whose VDS is the second stage's VSG (0.39 V at
typ) while their diode sits at 0.53 V, so the loads carry less than their ratio and the CMFB makes
up the difference with a common-mode offset. The load and diode units are now 8/2 um (ng=2), which
brings the diode's VSG close to the loads' VDS, and the CMFB pair is 16/0.5 um. On the schematic
the op-amp testbench then gives 2.0 to 2.3 mV of common-mode error at typ, slow_cold and that
crossing, the CMFB pair keeps 102 mV of saturation margin there, and the common-mode loops keep 62.9
and 56.2 degrees at slow_cold. The case is kept as the own row startup_fast_low_supply (fast_hot
and fast_cold at 1.08 V).

1.14 Op-amp offset sigma 0.393 mV in the filter's first integrator
------------------------------------------------------------------

The offset bench of finding L6 (``benches/opamp_offset.sp``) holds the op-amp in the first
integrator's resistor network, so its figure is the op-amp's input offset together with the share
of the 49 kohm, 50 kohm and damping resistors' mismatch referred to the op-amp input. On the
extracted op-amp it gives 0.393 mV at typ over 30 samples (run ``ci-9cd10f9``) against the 0.38 mV
budget, where the op-amp alone had given 0.32 to 0.34 mV. The filter's offset row holds with
3.36 mV against 7.5 mV.

The bench now also holds a second op-amp in a copy of the same network built from ideal resistors,
which gives the op-amp's share alone. With all four blocks extracted (run ``ci-a92f6bd``) the op-amp
in the drawn network reads 0.323 mV and the op-amp alone 0.309 mV, so the resistors add about 0.09
mV in power. The second op-amp draws its own mismatch samples, and the sigma of 30 samples spreads
by about 13 %, so the split is an estimate. Both figures are under the 0.38 mV budget, and the
stretch row is met.

1.15 Supply current above its 225 uA target at fast_hot
-------------------------------------------------------

The wider first-stage loads and CMFB pair of 1.13 left the supply current of the bias block and
both op-amps at 230.4 uA at fast_hot (run ``ci-9cd10f9``) and 229.9 uA at ff, 85 C, 1.32 V (run
``crossings-8caf139``) against the 225 uA design target. The stretch row stays missed and is listed
in ``signoff/pending``; the power row holds with 261.9 uW against 360 uW at typ.

1.16 Bias block cascode out of saturation at fast_hot
-----------------------------------------------------

The operating-point survey (run ``survey-9cd10f9``) shows the bias block's input cascode xmnic
84.8 mV below its VDsat at fast_hot and the diode xmni under it 7.3 mV below. In that
self-biased branch the two VDS add up to the diode's VGS, 219 mV at fast_hot, against 311 mV for
the two VDsat, so no size of the cascode or of its 30 kohm drop can hold both. Two attempts were
simulated on the schematic bias block with the extracted op-amp (``make survey`` and the op-amp
bench at typ, slow_cold and fast_hot, tree 8b8c462 with the change applied) and neither was kept.

- A plain diode in place of xmni and xmnic clears both, but the diode's VDS (its VGS) no longer
  matches the 0.13 V that the turnaround unit xmnt sees under its cascode, so the bias and op-amp
  currents fell by 4 to 16 % (174 uA for the bias block and both op-amps at slow_cold against
  206 uA), and xmpt kept only 1.2 mV of margin at typ.
- The same diode with the NMOS drop raised from 30 to 50 kohm lifts xmnt's VDS towards the diode's
  and leaves every bias device saturated (xmpt 6.5 mV at typ), but the currents then spread from
  185 uA at slow_cold to 232 uA at fast_hot against 206 to 230 uA before.

A separate cascode bias branch would hold both the margins and the currents at the cost of one more
5 uA branch, which the supply current target (225 uA, already missed by 2.4 %) does not leave. No
row moves with the present circuit (the bias currents read 20.0 to 20.5 uA at every corner), so
the item stays open in ``signoff/pending`` with these two attempts.

1.17 Sign-off over 30 minutes with the model bench
--------------------------------------------------

The first ``.ci/run`` with the model bench and its planted fault took 1811 s up to the fault check
of ``signoff/aaf.toml``, with the op-amp configuration still to run. The spec check is bound by
its CPU time (11,400 s over 8 cores), two thirds of it in the 240 mismatch runs of the offset and
CMRR benches, and each run spent about half its 30 s in the trim search's eight AC sweeps, each
with its own operating point. The search now reads the centre code, jumps to the code that
1 / (14 + code) predicts and steps towards 250 kHz until the cutoff crosses it, which takes two or
three codes. It picked the same code with the same cutoff at all four corners.

The same run failed the fault trim_bit2_on_trim1 as an error, not a catch. With bit 2 dead the
least-squares fit returned its weight as -1.4e-27 F at fast_cold, which the model's parameter range
refused. Weights of rounding size are now set to zero.

1.18 Gain margin of op-amp 2 under 10 dB at fast_cold
-----------------------------------------------------

With gain-margin figures in the stability bench, the differential loops read 9.5 to 9.7 dB at
fast_cold with the sampling capacitor open (extracted op-amp, schematic blocks, tree 1e1c2e8 with
the new bench). The nulling resistor of 4.2 kohm sets the Miller zero low enough that the loop gain
levels off above the crossover, so the loop is still near unity gain where its phase passes -180 deg
at 80 to 90 MHz. A 3.2 kohm resistor (12 um) cleared the gain margin but left op-amp 2's phase
margin at 59.6 deg at slow_cold. The 3.45 kohm resistor (13 um) is kept. Run ``ci-a92f6bd``, with
the four blocks drawn, gives 11.29 dB for op-amp 1 and 10.94 dB for op-amp 2 (fast_cold, sampling
capacitor open), 18.7 dB or more for the common-mode loops, and 62.2 deg for op-amp 2's phase margin
at slow_cold. The op-amp was redrawn, and ``signoff/opamp.toml`` passes in the same run with 11.51
dB.

1.19 Q of 0.735 against 0.7071
-------------------------------

A second-order fit of the response from 1 kHz to 1 MHz gave Q = 0.7349 at typ, 0.7277 at
slow_cold, 0.7421 at fast_hot and 0.7328 at fast_cold at the searched codes (cutoff bench,
extracted op-amp, tree 1e1c2e8 with the fit). The finite gain-bandwidth and excess phase of the
op-amps and the capacitance at the summing nodes add phase lead to the loop of the two integrators,
which raises Q over its ideal Rd / sqrt(Rfb R2). The damping resistor is now 48.1 kohm instead of
50 kohm (the unit's serpentine with legs of 60.035 um), 3.8 % low, which centres the corners on
0.7071. Run ``ci-a92f6bd``, with the four blocks drawn, gives 0.7004 to 0.7123.

1.20 Resistor noise share above 52 uVrms
-----------------------------------------

The resistor share of the output noise reads 52.98 uVrms at typ (run ``ci-a92f6bd``) against its 52
uVrms target, up from 51.9 uVrms in run ``ci-e65ce7f``. Two changes came together: the network is
now extracted from its layout, and the damping resistor of note 1.19 is 3.8 % lower, which raises
its noise current by about 1.9 %. The extracted netlist renumbers its devices, so the noise bench
cannot split the share by resistor, and the two causes are not separated. The total of 64.1 uVrms
holds the 100 uVrms row. The stretch row is listed in ``signoff/pending``.

1.21 Bias block cascode, third attempt
--------------------------------------

The bias block was reworked before it was drawn, with a separate bias branch for the PMOS cascodes.
The input unit xmni is a plain diode, and a diode of the cascode's size on top of it (xmnic) sets
the NMOS cascode gate at pin ibias, so the turnaround unit under its cascode sees the diode's VGS as
its VDS and copies it without the DIBL error of note 1.16. A unit sink pulls its current through a
38 kohm drop and a diode of the PMOS cascode's size, which sets the PMOS cascode gate. The PMOS
units are 8/2 um, narrow enough that their VSG exceeds the two VDsat of unit and cascode at
fast_hot. The operating-point survey (run ``survey-a92f6bd``, schematic) shows every device of the
bias block in saturation at every corner. Those under 50 mV are xmpt, xmp1 and xmp2 with 19.5 mV at
slow_cold (38.6 to 40.1 mV at typ) and the cascode xmptc with 29.9 mV at fast_hot. The op-amps' bias
sinks xmbp and xmbn keep 39.8 mV at slow_cold. Both outputs stay within 0.95 % of 5 uA at every
corner (``signoff/bias.toml`` in run ``ci-a92f6bd``), and the extra branch carries 5.1 to 6.2 uA.
The item is closed.

1.22 Supply current at fast_hot, third look
-------------------------------------------

With the cascode bias branch of note 1.21 the bias block and both op-amps draw 209.8 uA at slow_cold
and 233.1 uA at fast_hot against the 225 uA target (run ``ci-a92f6bd``). Every current is a copy of
the 5 uA reference, so the spread over the corners comes from mirror errors. At fast_hot the target
needs 8 uA (3.5 %) less. Running the cascode bias branch at a quarter of a unit would save about 4.6
uA, and the rest must come from the op-amps, whose loop crossover in integrator 1 (stretch row
opamp_gbw) keeps only 1.2 % over its 10 MHz at fast_hot and falls about in proportion to their
current. The two targets cannot both be met with this op-amp, so the current target is given up in
favour of the crossover. The power row holds with 266.9 uW against 360 uW at typ, and the stretch
row stays in ``signoff/pending``.

1.23 Trim range used up at the wcs corners
------------------------------------------

With the damping resistor of note 1.19 the -3 dB point falls by about 3.5 % at every code, so the
search now chooses code 2 at typ, 6 at slow_cold and the end code 0 at fast_hot and fast_cold. At
27 C the model reads 239.6 kHz there, 4.15 % under 250 kHz, against the 3.6 % trim step of the
cutoff budget, and the transistors read 239.8 kHz at fast_hot (85 C) against the 235 kHz edge of
the cutoff row (trim table record, run ``trim-table-29bf352``; run ``ci-a92f6bd``). The trim range
of (14 + 7) / 14 = 1.5 only just spans the 1.49 between the bcs and wcs corners at code 0, so a
smaller capacitor unit would move the shortfall to the bcs end instead of removing it. The fix is a
wider range, a fourth bit or fewer fixed units, in a redrawn trim capacitor. It is not made yet:
every binding row holds, and the item is listed in ``signoff/pending``.

2. Fourth-order filter
======================

2.1 Half-circuit model with the crossings taken the wrong way
-------------------------------------------------------------

The first sizing model in ``sizing/ladder.py`` took a crossed wire as +V_j at the summing node. Its
ideal response was the fourth-order Butterworth to 0.03 dB, because the network it described has
the same magnitude from poles mirrored into the right half-plane, but every parasitic phase moved its
shape the wrong way: finite gain-bandwidth gave droop in the model and peaking in the transistor
filter (0.41 dB at typ, first aaf4 run). A crossed wire brings the other side's -V_j. The model now
says so, and ``tests/test_ladder.py`` checks that every state follows the input at DC and that a
flipped crossing is caught.

2.2 Shape moved by the op-amps' gain-bandwidth
----------------------------------------------

With the plain state equations and the op-amps at 2.5 uA (each output of aaf's bias block shared by
two op-amps), the extracted aaf4 peaked by 0.31 to 0.53 dB and lay 1.7 to 2.5 dB under a Butterworth
at twice its cutoff (schematic network, all four corners). The finite gain-bandwidth stretches each
integrator's time constant in proportion to the conductance at its summing node, five times more
in integrator 1 than in the inner two, and adds phase lag. A fixed correction cannot follow the
gain-bandwidth over the corners, 1.5 to 1 from fast_hot to slow_cold, because the temperature and
the MIM corner both move it. Three attempts, each run on all four corners:

- whole-unit corrections of each branch chosen on single-pole op-amps: spread of the 2 fc deviation
  0.61 dB over the corners, 0.3 dB at fast_hot;
- state scaling (V1 at 0.39, V2 at 1.28, V3 at 1.67 of the output), which evens out the summing-node
  conductances, with the corrections chosen again: spread 0.52 dB;
- a second size of the bias block, ``bias4``, that feeds each op-amp 3.33 uA instead of 2.5 uA, within
  the power row (347.5 uW at typ): spread 0.52 dB on the extracted network.

The op-amp's gain-bandwidth grows only as its current, and a smaller Miller capacitor in a second
op-amp size for the inner integrators (1.45 pF) left their phase margin at 55.4 deg at slow_cold,
against the 55 deg row, so it was dropped. The corrections of ``sizing/ladder.py`` centre the spread:
the extracted aaf4 keeps within 0.3 dB of a Butterworth at 0.5 and 1 fc at every corner, and at
2 fc reads -0.234 dB at fast_hot and +0.312 dB at slow_cold (run ``ci-857b383``), 0.012 dB over the
row, which stays in ``signoff/pending`` with that figure.

Those three rows read the response at 0.5, 1 and 2 fc only, and the row at fc could not fail: fc is
where the gain is exactly 3.000 dB down, and the ideal there is 3.0103 dB down, so it read 0.0103 dB
at every corner. The 40-point-a-decade sweep, read linearly in dB, also placed fc 0.01 to 0.27 kHz
low, which moved the 2 fc figure by as much as its miss. One own row, ``butterworth_shape``, now
takes the worst deviation from a fourth-order Butterworth with the same -3 dB point over 0.1 to
2 fc, and fc is read on a local cubic of dB against log frequency (``aafmeas/cutoff.py``). At
fast_hot it reads -0.466 dB at 1.40 fc and +0.401 dB at 0.75 fc, so the row is pending until the
design repair of the high-Q pair.

2.3 Operating point lost at slow_cold
-------------------------------------

One set of unit counts left ngspice without an operating point at slow_cold: from all nodes at zero
the first Newton steps drove the network's rppd bars past their model's voltage range, the matrix
turned singular and gmin and source stepping failed, so the cutoff bench ran a transient start
for over 15 minutes. Node sets at the input common mode on every summing node and output of aaf4
(``benches/fixture.inc``) give an operating point at every corner.
These node sets have since been replaced by the fitted ones of section 3.2.

2.4 Extracted network too slow for the noise analysis
-----------------------------------------------------

Magic's extraction of aafnet4 holds about 7,200 coupling capacitors below 1 fF. On them ngspice's
Sparse solver, the only one with a noise analysis, took minutes for each operating point, and the
noise bench did not finish in 24 minutes. ``make extract-aafnet4`` grounds every coupling below 1 fF
as its value from both of its nets, so each net keeps its capacitance, and ``signoff/aaf4.toml``
simulates that netlist. The 2 fc deviation at typ moves by 0.04 dB against the full extraction; the
noise bench then takes about a minute.

2.5 Model cutoff 3 % low, then 14 % low
---------------------------------------

The first aaf4 model, single-pole op-amps and ideal resistors, read 2.9 to 3.7 % under the extracted
filter (model_cutoff missed at three corners). The strings of up to 95 rppd units carry about 3 fF of
body capacitance per kohm, and a uniform RC line lags by w R C / 6, which raises the filter's Q as
the op-amps' lag does. The resistor deck of aafnet4 now measures that capacitance from the phase of
rf12 at 1 MHz, and the model lumps two thirds of it in the middle of each string. Written with each
string's noise on the half at the summing node, the model read 14 % low even with the capacitance at
zero: OpenVAF, as installed here, gave a wrong AC response when a branch carried a noise source and
its middle node a ddt. With the noise on the other half the model is again exact at zero
capacitance (242.83 kHz against the same 242.83 kHz of the resistor-only model at typ).

2.6 Inner states at twice the output's swing
--------------------------------------------

The state scaling of 2.2 put V2 and V3 at 1.28 and 1.67 of the output, and the rd4 correction raised
the DC ratio V3 / V4 to r43 / rd4 = 46 / 23 = 2. With ideal op-amps V2 peaked at 1.78 and V3 at 1.84
times the input. The headroom bench (``benches/headroom.sp``, 0.8 Vppd at each inner state's peaking
frequency) read V2 and V3 at 431 and 436 mV peak a side against 199 mV at the output, 162 mV from
the rail at typ and 1.2 V (signoff sim at typ on the extracted blocks); at 1.08 V that leaves some
40 mV. aaf4's THD at slow_cold was -76.0 dBc against aaf's -103.4 dBc (run ``ci-bf3aae0``). ``sizing/ladder.py`` now
scales V1 by 0.66, V2 by 0.86 and V3 by 1.07 (whole units of rin1, r21 and r43), so that each state
peaks at 1.10 to 1.13 times the input with ideal op-amps. At slow_cold the bench reads 229, 231 and
226 mV against 200 mV at the output, and 246.5 mV of headroom (run ``ci-b88a4c2``). The own row headroom (at least 150 mV at
slow_cold) and the stretch row thd_90 (at most -90 dBc) hold them. Lower swings would cost noise:
the resistors' share on the model rises from 64 to 74 uVrms with V1 at 0.39.

2.7 Shape over 0.1 to 2 fc, three attempts
------------------------------------------

With the states scaled down (2.6) the noise gains of the four integrators moved apart again (4.0,
1.1, 1.3 and 2.5 against 2.7, 2.2, 1.6 and 2.1), and the whole-unit corrections searched on the
single-pole model for the worst deviation over 0.1 to 2 fc gave 0.49 dB on the model. On the
extracted filter that network read +0.54 dB at 2 fc at typ and +0.92 dB at slow_cold, where the
model gave 0.00 and +0.48 dB: the model's gain-bandwidths, fitted on the previous network, do not
carry over, and at typ no one gain-bandwidth fits the sweeps of both networks within 0.05 dB. The
model has neither the strings' body capacitance (2.5) nor the op-amps' second pole and output
stage; the op-amp bench itself reads 11.8 MHz at typ, so its fitted 6.15 MHz stood in for them too.
The attempts on the row butterworth_shape, each with its record in ``doc/attempts/``:

1. Whole-unit corrections refined on the measured sweeps (``sizing/ladder.py --refine``): the
   extracted deviation at each corner is kept, and only the change that the model predicts for a
   change of units is added. Two rounds of the cutoff bench at the four corners (signoff sim on the
   extracted blocks) gave a worst deviation of 0.434 and then 0.415 dB: -0.415 dB at 1.55 fc at
   fast_hot and +0.401 dB at 2 fc at slow_cold, with typ at 0.167 and fast_cold at 0.138 dB. The
   two ends sit at equal and opposite deviations, which is all that one fixed network can do
   against a gain-bandwidth that moves 1.5 to 1. With every resistor then 1.1 % higher to centre
   the trim range (2.8), the worst reads 0.410 dB: -0.401 dB at 1.54 fc at fast_hot and +0.410 dB
   at 2 fc at slow_cold.
2. A resistor in series with each integrating capacitor, to cancel the op-amps' lag (single-pole
   model, the same resistor in all eight, ``sizing/shape_attempts.py series``): from 0 to 5 kohm
   the fast_hot and slow_cold curves stay 0.92 to 1.04 dB apart, so the resistor only moves the
   centre, as the corrections do, and the worst deviation cannot fall below about half that spread.
3. Equal noise gains, by a resistor across the summing nodes of each integrator with the lower
   gain (single-pole model, corrections searched again, ``sizing/shape_attempts.py shunt``):
   0.24 dB on the model, but 138 uVrms of noise in all (resistors 102, op-amps 93) against the
   100 uVrms row, so it was not built.

More gain-bandwidth would shrink the spread, but it grows only as the op-amps' current, and 1.3
times more would need about 90 uW above the 347.5 uW that aaf4 draws at typ against its 360 uW
row. The row stays in ``signoff/pending`` with its best figure, 0.410 dB, and carries the three
attempts as its ``out_of_reach`` records.

2.8 Trim range at its end at the bcs corners
--------------------------------------------

The trim range, 21 / 14 = 1.5, barely exceeds the kit's RC spread of 1.486 at 27 C, so the network's
scale decides which passive corner falls outside it. With the network of 2.6 and 2.7 at a scale of
0.90 the trim search (27 C, 1.2 V) read 253.8 kHz at code 0 with the wcs passives, 1.5 % inside
the range, and 251.7 kHz at code 7 with the bcs ones, 0.7 % outside it (the cutoff bench at
fast_hot and slow_cold). Every resistor is now 1.1 % higher (``SCALE`` 0.91 in
``sizing/ladder.py``), and the search reads 251.2 kHz at code 0 (wcs) and 249.2 kHz at code 7
(bcs), each about 0.4 % inside the range. With three bits and 14 fixed units no more margin is
to be had: each code moves the cutoff 4.7 to 6.6 %. aaf keeps its network: its wcs corners use
code 0 at 242.0 kHz on the transistors at 27 C while its bcs corners use code 6 and leave code 7
unused (run ``trim-table-29bf352``), so a network about 1.6 % lower would centre it, but every
serpentine length of aafnet would have to be fitted again; the item trim-centring stays in
``signoff/pending``.

2.9 Start-up window against the common-mode offset under mismatch
-----------------------------------------------------------------

The start-up bench takes the outputs as settled when both the differential output and the output
common mode less the input's lie within 5 mV. With ten mismatch samples at slow_cold (``make
startup-mismatch``), sample 10 of aaf and samples 4 and 5 of aaf4 ended their runs 6.3, 5.4 and
5.2 mV off, and the bench gave no figure. The same decks run to 140 us (ngspice on the runs' own
decks, with the kit's ``.spiceinit``) hold every output to the microvolt from 40 to 139 us (sample 10
of aaf from 20 us): the
differential outputs sit at 0.22, -1.01 and 2.01 mV, within the samples' offsets, and the common
mode 6.3, 5.4 and 5.2 mV above the input's. The filters start; the common-mode loop's offset under
mismatch is larger than the bench's window. No row holds the output common mode, and the
specification's start-up row is judged on the nominal filter, which settles in 0.75 us (aaf) and
0.82 us (aaf4). No change is made; the record is ``doc/startup_mismatch.md``.

3. Continuous integration
=========================

3.1 Parallel PCell builds deleting each other's files
-----------------------------------------------------

signoff builds its planted faults side by side, each with ``make gds-BLOCK``, and the kit's PCell
library writes fixed-name files (``via_stack_code_pre.py``, ``bondpad_code_pre.py``) in the temp
directory when it is imported and deletes them afterwards. Two builds at once removed each other's
files, the build stopped with a FileNotFoundError, and both faults counted as not caught, so aaf
ended in SIGNOFF FAIL in a run whose circuit was unchanged. Every PCell run now has a temp
directory of its own under ``build/tmp/`` (Makefile, target ``gds-%``). ``tests/test_parallel_build.py``
builds ``gds-trimcap`` and ``gds-aafnet`` with ``make -j2`` from an empty ``build/`` ten times in a
copy of the tree. With the own temp directory taken out of the Makefile, that test failed in four
of eight runs here (six rounds each), at the first to the third round. The other build steps write
only below ``build/`` under names of their own block.

3.2 CI over its time
--------------------

A clean run of ``.ci/run`` took 77 minutes on 8 cores, two thirds of it in the 480 mismatch decks
of offset and CMRR, and would not have finished on two cores within the 120 minutes of a landing.
``rusage`` after each analysis of an aaf4 deck (idle machine unless stated) showed three costs:

- Each operating point took 700 to 900 Newton iterations. The direct iterations never converge
  from zero (1,673 iterations with ``itl1=1000``), so dynamic gmin stepping did the work.
  ``noopiter`` saved the first 100, source stepping took 389 with singular-matrix warnings, and KLU
  halved the time of each iteration. Every ``ac``, ``noise`` and ``tran`` solves its own operating
  point, so a trim search with a cutoff read solved five, and the loop-gain bench about forty.
- Node sets on the op-amps' and bias block's named nets at the corner's own values still left
  slow_cold at 736 iterations, until the bias input pin ``ibias`` was set too (6 iterations). The
  values of typ did not converge at slow_cold, nor did their mean over the corners. A quadratic in
  the supply through the four corners' operating points (``benches/nodesets.py``, ``make nodesets``)
  converges in 15 to 21 iterations at all four corners and in two mismatch samples at slow_cold.
  ngspice refuses a node set on a net that the circuit lacks, so the sets sit with the filter in
  the fixture and in the benches with copies of its blocks.
- Before the first analysis, ngspice spent 6 to 8 s expanding subcircuits, because every MOS
  instance of the kit includes its parameter file. The fixture's ``.if`` expanded the filter of
  the other order too (66 % of an aaf deck's setup), and the probed copies in every bench. signoff
  finds a bench's cells only from the deck's own instances, so the placement cannot move to the
  configuration's include. ngspice keeps the first definition of a subcircuit, so each order's
  include defines the other filter and its probed copy as empty. An aaf operating-point deck now
  takes 3.2 s from start to figure instead of about 12 s.

KLU now solves every filter deck but noise (the tool notes, ngspice) and gives the same figures to
four digits on two mismatch samples of aaf4 at typ: CMRR 83.1498 against 83.1529 dB and 80.2982
against 80.2968 dB, offset 0.709743 against 0.70975 mV and 1.86772 mV with both. The offset is read
at the operating point, and a 2 us transient from it must stay within 0.1 mV, instead of averaging
the last 2.5 us of a 10 us transient. The start-up, trim-pins-open and power transients take steps
of at most 100 ns instead of 20 ns: at typ, aaf's settling reads 0.835 us against 0.855 us, and its
power and trim-pins-open figures are unchanged to the printed digit.

The table gives the CPU time of each aaf4 bench at typ, one ``signoff sim`` each with four to six
running at once, so each figure holds the extraction of the cells (about 10 s), before the changes
(main b30447d) and after them (node sets, KLU, one filter expanded, the steps above).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - aaf4 bench at typ
     - Before (CPU s)
     - After (CPU s)
   * - stability, both sampling loads
     - 1556
     - 176
   * - trimopen
     - 588
     - 157
   * - startup
     - 521
     - 124
   * - function
     - 498
     - 265
   * - model
     - 452
     - 122
   * - thd
     - 251
     - 90
   * - power
     - 239
     - 43
   * - noise
     - 176
     - 50
   * - cutoff
     - 168
     - 37
   * - cmrr, no mismatch
     - 133
     - 29
   * - offset, no mismatch
     - 90
     - 29

The model bench of aaf4 ran its op-amp deck with aaf's bias block, whose outputs the deck holds at
aaf4's bias level. That block alone kept every operating point of the deck in gmin stepping (774
iterations, 14 without it), so the four model runs took 615 to 750 s each at the end of the first
clean run. At order 4 the deck now leaves the block out and starts the held pins at the filter's
level.

A coarser step in the two-tone bench was tried and dropped: at 32 points per 1 MHz period instead of
64, gear integration damped the 1 MHz tone, and the rejection read 0.17 dB higher for aaf and
0.34 dB higher for aaf4 at typ, so the bench keeps 64.

With all of the above, ``.ci/run`` on a clean clone of bf3aae0 in a fresh virtual environment with
an empty HOME, 8 cores, was green in 19.6 minutes wall and 107.3 CPU-minutes for ``make test``
(1177 s and 6439 s; some design runs shared the machine for part of it). Run ``ci-b88a4c2``, with
aaf4's new network and its headroom bench, took 19.3 minutes and 111.1 CPU-minutes (1156 s and
6667 s) on an otherwise idle machine. Its longest runs were aaf4's two-tone bench, 173 to 195 s at
each corner, its planted fault with its own build (185 s), its model bench at fast_cold (168 s)
and its trim-pins-open bench at slow_cold (142 s).
