.. ==============================================================================
.. design_review.rst          Review findings and their coverage
.. ==============================================================================

1. Design review
================

The plan of the filter was reviewed before design work, and a second reading of the plan and the
specification added one case (S1). The first transistor design was then read as netlists and
waveforms, run at the crossings of the specification's ranges and stressed in transient, which gave
findings L1 to L8. Every finding below changed the design or the benches, and none eased a limit.
The table gives the failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Crossing every minus term of the state equations puts both poles in the right half-plane.
       The AC magnitude, and so the cutoff, looks right while the transient swings rail to rail.
     - high
     - Wiring table: input and V1 into integrator 2 crossed, damping and output feedback straight
       (``cells/aafnet.spice``).
     - Rows function_typ, function and startup (transient benches). Planted fault
       ``tests/faults/damping_crossed.patch`` must fail function_typ.
   * - R2
     - With both outputs at ground every input pair is off, and a power-up with the input still at
       0 V stays in that state. The first wording of the startup row passed a dead filter.
     - high
     - CMFB with full authority over the first-stage loads and a start-up aid that does not use the
       input pair. The startup row measures to an output common mode of 0.6 V in both power-up cases.
     - Row startup at every corner. The guard of every bench (``benches/guard.inc``) withholds the
       figure unless the output common mode and supply current are in range.
   * - R3
     - The CMFB loop sat inside the op-amp, so the common-mode loops could not be probed.
     - medium
     - Ports cms and cmi, joined in the top. The stability bench runs on a probed copy of the top.
     - Rows pm_dm1, pm_dm2, pm_cm1 and pm_cm2 at every corner. ``tests/test_probe_top.py`` shows that
       the probed copy, without its probes, connects exactly as ``cells/aaf.spice``.
   * - R4
     - The trim code reached only the cutoff bench, so other benches at slow_cold ran at the wrong
       cutoff and never with every switch on.
     - medium
     - One trim search (``benches/trim.inc``) runs first in every bench and prints the code.
     - The printed code of every bench (3 at typ, 7 at slow_cold and 0 at fast_hot expected).
   * - R5
     - A mirror ratio set by finger width alone is wrong in this PDK (a 14 um finger carried 51.7 uA
       for 35 uA).
     - medium
     - Every ratio is built from unit fingers equal to the reference device, as separate instances.
     - Row power. The op-amp testbench prints each branch current.
   * - R6
     - The noise budget used the wrong noise gains for op-amp 2 and R2.
     - medium
     - Op-amp 1 at most 20 nV/rtHz, op-amp 2 at most 25 nV/rtHz, flicker corner below 5 kHz.
     - Row noise. The noise bench prints each op-amp's share and the resistors' share.
   * - R7
     - The offset budget left no room for the systematic term and the spread of a 30-sample estimate.
     - low
     - sigma(Vos) at most 0.38 mV and systematic offset at most 0.1 mV for each op-amp.
     - Row offset, 30 samples at every corner. The op-amp testbench prints its offset.
   * - R8
     - At slow_cold the trim switch is a PMOS near threshold and the NMOS has no overdrive.
     - low
     - The PMOS carries the unit alone and is sized at ss, 1.08 V and -40 C.
     - Row cutoff at slow_cold with code 7. The trimcap testbench prints the 4 Cu switch resistance.
   * - R9
     - The bias block needs 20 to 30 uA, not 15 uA.
     - low
     - 25 uA for the bias block, 225 uA in total.
     - Row power.
   * - R10
     - A 10 MHz op-amp cannot give 50 dB of loop gain at 20 kHz.
     - low
     - Target of at least 35 dB at 20 kHz.
     - Row thd. The op-amp testbench prints its gain at 20 kHz.
   * - R11
     - The cutoff error terms add to 5.2 %, not 4.5 %, at a process point between codes 0 and 1.
     - low
     - Target restated for each case.
     - Row cutoff. The crossings of transistor against passive corners (``make crossings``,
       recorded in the crossings record).
   * - S1
     - A filter with R2 at half its value has Q = 1. Re-centred by a larger Cu, its -3 dB point is
       250 kHz and trim holds it there, while the passband peaks by 1.25 dB. No binding row sees it.
     - medium
     - The cutoff bench measures passband gain and peaking and withholds fc_khz unless the gain lies
       within 0.3 dB of unity and the peaking below 0.3 dB.
     - Rows peaking and passband_gain of ``signoff/aaf.toml``. Planted fault
       ``tests/faults/r2_halved_recentred.patch`` must fail peaking.
   * - L1
     - At ff, 1.32 V, -40 C with rppd and cap_cmim at wcs (code 0) op-amp 1 had 51.4 deg in its
       loop. The 6 kohm nulling resistor put the loop gain above its zero on a shelf of
       gm1 Rz times the feedback factor, which stayed above unity when cold, so the crossover moved
       out to 50 MHz.
     - high
     - Nulling resistor 4.2 kohm, kept below 1/gm1 of the pair, and Miller capacitor 2.3 pF. The
       corner fast_cold was added to the locked corners.
     - Every row of ``signoff/aaf.toml`` at fast_cold. Rows pm_dm1 to pm_cm2 at every corner.
   * - L2
     - With the SAR ADC's sampling switch open, op-amp 2 drives only its wiring, and no bench ran the
       filter without its 2 pF.
     - medium
     - The stability bench also runs with cload at 0.
     - Own rows pm_dm2_open and pm_cm2_open at every corner.
   * - L3
     - The op-amp testbench read device vectors, which vanish once the op-amp is extracted, so every
       op-amp figure would have become an ngspice error.
     - medium
     - ``benches/opamp.sp`` probes nets and pin currents only. Device prints moved to the
       operating-point survey (``make survey``, schematic only).
     - Row opamp_pm of ``signoff/opamp.toml`` on the extracted op-amp.
   * - L4
     - Op-amp A of the op-amp testbench carried a 2 pF load that op-amp 1 never carries, which hid
       the L1 case.
     - medium
     - Op-amp A sits in the filter's own resistor network with its trimcap pair, at the code of the
       shared trim search, and without the 2 pF.
     - Row opamp_pm at fast_cold.
   * - L5
     - Each common-mode loop closes around an inner positive loop through the network and the pair
       tails, so it is conditionally stable. At slow_cold the outputs latch to the rail once the
       input common mode passes the top of the range. The range run ``icmr-9cd10f9`` puts that top
       at 0.925 V, where the first reading of the transient put it at about 0.83 V.
     - low
     - The downward gain margin of each common-mode loop is measured and held to 20 dB. The input
       common-mode range is stated in the datasheet. A first stage with a low common-mode gain
       (a cascoded tail) was not taken in this rework, because the tail node sits at 0.29 V at
       slow_cold and two devices with a VDsat near 0.12 V each would have to share it.
     - Own rows gm_down_cm1 and gm_down_cm2 at every corner. ``make icmr`` for the datasheet range.
   * - L6
     - The stretch row on the op-amp's systematic offset reads zero by construction.
     - low
     - Replaced by the op-amp's input offset sigma over 30 samples.
     - Stretch row opamp_offset_sigma (0.38 mV) with ``benches/opamp_offset.sp``.
   * - L7
     - The PMOS trim switch is weakest at 1.32 V, where back bias grows while its VSG stays at
       0.6 V. The 4 Cu group read 4.47 kohm at ss, -40 C and 1.32 V.
     - low
     - A 4 um NMOS in parallel with each unit's PMOS, gated by the on signal.
     - Stretch row trim_switch at 1.08 V and at 1.32 V at every corner.
   * - L8
     - The op-amp's reference cascode left saturation at fast_hot (105 mV below VDsat), and the
       CMFB pair was 7 mV out of saturation at ff, 85 C, 1.08 V.
     - low
     - The reference is a plain diode under the resistor drop, since a cascode there needs its VDS and
       the diode's to add up to one VGS, which at fast_hot is less than their two VDsat. The CMFB
       pair is 16/0.5 um instead of 32/0.5 um, which lowers its tail, and the first-stage loads
       are 8/2 um so that the common-mode error stays near 2 mV (design failure notes 1.12, 1.13).
       The bias block's own cascode was reworked later with a separate bias branch (T7).
     - ``make survey`` at every corner (saturation margin of every device), and the crossing
       ff, 85 C, 1.08 V of ``make crossings``.

2. Review of the drawn op-amp
=============================

A third reading took the drawn op-amp, the model, the stability bench, the faults and the datasheet,
with runs at points that the sign-off does not visit: the crossings of the ranges, a switched
sampling load, slow supply ramps, a trim code stepped while running, unequal source resistors,
shorted outputs, a missing bias and a floating trim pin. Its findings T1 to T7 are below, in the
same form as above. The figures under "Covered by" are those of run ``ci-a92f6bd``, with all four
leaf blocks drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - On a new machine pytest stopped at collection, since four project files import matplotlib
       and ``requirements.txt`` did not name it.
     - high
     - Every package that a project file imports is named in ``requirements.txt``.
     - ``.ci/run`` on a clean clone in a fresh virtual environment with an empty HOME.
   * - T2
     - A trim pin left open floats to its driver's threshold. At typ trim2 open gave code 7 in
       effect, a cutoff of 204 kHz and 35 uA more supply current.
     - high
     - Weak pulls in the bias block hold the pins at code 3 (trim1 and trim0 high, trim2 low), the
       centre code, which keeps the typical filter in the cutoff row. Each pull is a long starved
       copy of a mirror unit and draws 34 to 38 nA against a driven pin.
     - Bench ``benches/trimopen.sp``, read at the end of a transient from 0 V. Own rows
       trimopen_cutoff (typ), trimopen_peaking, trimopen_current and trim_pull at every corner:
       241.1 kHz at typ, no peaking, 0.002 uA added, 38.5 nA at worst.
   * - T3
     - No row held a gain margin. Op-amp 1's loop kept 8.8 dB at fast_cold, and extra output or
       nulling-node capacitance costs gain margin before phase margin.
     - medium
     - Gain margins of all four loops in the stability bench. The nulling resistor is 3.45 kohm
       instead of 4.2 kohm (design failure notes, 1.18), and the op-amp is redrawn.
     - Own rows gm_dm1, gm_dm2, gm_cm1 and gm_cm2 (at least 10 dB, sampling capacitor on and
       open) and opamp_gm in ``signoff/opamp.toml``: 10.94 dB at worst (op-amp 2, fast_cold,
       capacitor open).
   * - T4
     - The two loop benches read the crossover at different 0 dB crossings.
     - low
     - One rule in ``aafmeas/loop.py``, the last 0 dB fall, and a count of loops that cross more
       than once.
     - Own rows single_crossing and single_crossing_opamp (none allowed), and the loop tests in
       ``tests/test_loop.py``.
   * - T5
     - The response was not quite maximally flat. A fit gave Q = 0.735 at typ, which the
       peaking row cannot see.
     - medium
     - A second-order fit in the cutoff bench's post-processing. The damping resistor is 48.1 kohm
       instead of 50 kohm to allow for what raises Q (design failure notes, 1.19).
     - Own row butterworth_q (0.6930 to 0.7212) at every corner, 0.7004 to 0.7123, and the fit's
       tests in ``tests/test_cutoff.py``.
   * - T6
     - Behaviour outside the stated use was not written down.
     - low
     - The datasheet's usage notes give a trim code stepped while running, a shorted output and
       a missing or misconnected bias, from the project's own runs.
     - ``make usage-notes`` and its record ``doc/usage_notes.md``, outside CI.
   * - T7
     - Records out of date: the bias block's margins, the common-mode range of L5, the trim's end
       codes, the op-amp offset figure and the supply current.
     - low
     - The bias block has a separate PMOS cascode bias branch and every device is saturated
       (design failure notes, 1.21). L5 is restated with the range run. The datasheet states the
       end codes. The offset is split into its op-amp and resistor shares (1.14). The supply
       current target is given up in favour of the crossover (1.22).
     - ``make survey``. Stretch rows opamp_offset_sigma and opamp_offset_alone_sigma. Stretch row
       supply_current, listed in ``signoff/pending``.

3. Fourth-order filter
======================

The fourth-order filter was designed against its own locked rows and read the same way: its sizing
model, its corners, its power and the run time of its benches. Findings F1 to F6 are below. The
figures under "Covered by" are those of run ``ci-857b383``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A half-circuit model that takes a crossed wire as +V_j gives the right magnitude from
       mirrored poles, and every correction sized on it goes the wrong way.
     - high
     - A crossed wire brings -V_j in ``sizing/ladder.py`` (design failure notes, 2.1).
     - ``tests/test_ladder.py``: every state follows the input at DC, a flipped crossing is caught.
       Planted fault ``tests/faults/aaf4_crossing_straight.patch`` must fail function_typ.
   * - F2
     - Four op-amps of aaf's size at 5 uA draw about 440 uA, 530 uW against the 360 uW row.
     - high
     - A second size of the bias block, ``bias4``, feeds each op-amp two thirds of ibias.
     - Row power at typ; row ib_error of ``signoff/bias4.toml`` (each output within 5 % of 3.33 uA).
   * - F3
     - The op-amps' finite gain-bandwidth, 1.5 to 1 over the corners, moves the response at 2 fc by
       0.5 dB, and the peaking row alone does not see it.
     - high
     - State scaling that evens out the summing-node conductances, whole-unit corrections of each
       branch, and the op-amps at 3.33 uA (design failure notes, 2.2).
     - Own rows butterworth_half, butterworth_fc and butterworth_2fc (within 0.3 dB) and peaking at
       every corner. butterworth_2fc read +0.312 dB at slow_cold and was listed in
       ``signoff/pending``. The three rows were later replaced by the own row butterworth_shape
       (U1, U2).
   * - F4
     - From all nodes at zero, the operating point at slow_cold was lost for one set of unit counts.
     - medium
     - Node sets at the input common mode on aaf4's summing nodes and outputs (2.3).
     - Every bench at slow_cold; a lost operating point voids the run.
   * - F5
     - Magic's extraction of the network, with 7,200 sub-femtofarad couplings, took minutes for each
       operating point on the Sparse solver that the noise analysis needs.
     - medium
     - ``make extract-aafnet4`` grounds the couplings below 1 fF, each net keeping its capacitance
       (2.4).
     - Row noise at typ; ``tests/test_ground_couplings.py``.
   * - F6
     - aaf uses its end code 0 at the wcs corners, 4.15 % under 250 kHz, because its resistors are
       sized for the nominal capacitance rather than for the middle of the trim range.
     - medium
     - aaf4's resistors are scaled (``SCALE`` in ``sizing/ladder.py``) so that the wcs corners need
       code 0 and the bcs ones code 7, each about 0.4 % inside the trim range at 27 C (design
       failure notes, 2.8).
     - Row cutoff at every corner. aaf keeps its item in ``signoff/pending``.

4. Review of the drawn blocks and the fourth-order filter
=========================================================

A fourth reading took commit b30447d: aaf with all four leaf blocks drawn and extracted, and aaf4
with its sizing script, generated network, bias4, model and drawn aafnet4 and bias4. aaf was run at
five crossings of process, supply, temperature and passives, with a switched sampling load, with
supply ripple and with the trim pins open and released. aaf4's response was run on a fine grid at
the four corners and one crossing, its eight loops at three crossings, and its power and offset
with other seeds. ``.ci/run`` was run on a clean clone. Every binding row held at every point run.
Findings U1 to U7 are below, with the figures of those runs under "Failing case". U1 and U3 were
left for a design repair of aaf4, which closed U3 and left U1's row unmet after three recorded
attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - aaf4 is not a Butterworth between the points that its rows read. On a grid of 100 points a
       decade the extracted filter departs from a fourth-order Butterworth with the same -3 dB
       point by +0.40 dB near 0.75 fc and -0.44 dB near 1.4 fc at fast_hot, while the rows at 0.5,
       1 and 2 fc stay within 0.3 dB. The op-amps' gain-bandwidth adds phase lag in every
       integrator and raises the Q of the high-Q pole pair, and the whole-unit corrections pull only
       the three read points back.
     - high
     - Out of reach, recorded. The corrections were refined on the extracted filter's sweeps at the
       four corners, which centres the spread: -0.401 dB at 1.54 fc at fast_hot and +0.410 dB at
       2 fc at slow_cold. A resistor in series with each integrating capacitor only moves the
       centre, equal noise gains break the noise row, and more gain-bandwidth breaks the power row
       (design failure notes, 2.7).
     - Own row butterworth_shape of ``signoff/aaf4.toml`` at every corner, which holds the worst
       deviation of the response from a fourth-order Butterworth with the same -3 dB point over 0.1
       to 2 fc within 0.3 dB. It carries the three attempts as its out_of_reach records and is
       listed in ``signoff/pending`` as aaf4:spec:butterworth_shape with its best figure.
   * - U2
     - The row butterworth_fc could not fail. The cutoff is read where the gain is exactly 3.000 dB
       down and the ideal there is -3.0103 dB, so the row read 0.0103 dB at every corner whatever
       the shape.
     - high
     - Closed. The row is dropped for butterworth_shape (U1), whose ideal falls exactly 3.000 dB at
       the measured cutoff.
     - ``tests/test_cutoff.py``: test_fine_cutoff_on_bench_grid and
       test_exact_butterworth_has_no_shape_error (an exact Butterworth read within 0.01 % and
       0.01 dB), test_raised_q_fails_the_shape_row (a fourth-order response with its high-Q pair
       10 % high fails the row) and test_shape_garbled_sweep_fails (a garbled sweep is refused).
   * - U3
     - aaf4's third state swings twice the output. At DC V3 = V4 r43/rd4 = 46/23 = 2, so a 0.8 Vppd
       output swings each side of V3 by 0.4 V peak, from 0.2 to 1.0 V, and its top comes within
       80 mV of a 1.08 V rail. The rd4 correction raised the ratio from its design value of 1.67.
     - high
     - Closed. ``sizing/ladder.py`` scales V1, V2 and V3 by 0.66, 0.86 and 1.07, so that each
       peaks at 1.10 to 1.13 times the input with ideal op-amps, and writes the network again; the
       drawing follows it (design failure notes, 2.6).
     - Own row headroom of ``signoff/aaf4.toml`` at slow_cold: every op-amp output at least 150 mV
       from either rail with 0.8 Vppd at each inner state's peaking frequency
       (``benches/headroom.sp``), 246.5 mV in run ``ci-b88a4c2``. Stretch row thd_90 (at most -90 dBc
       at slow_cold), -84.6 dBc and listed in ``signoff/pending``. test_every_state_peaks_within_1p2_of_the_input
       in ``tests/test_ladder.py``.
   * - U4
     - The cutoff grid moved the 2 fc figure. The cutoff bench's 40 points a decade, interpolated
       linearly in dB, read fc 0.01 to 0.27 kHz low, and the +0.312 dB of butterworth_2fc at
       slow_cold read +0.296 dB on a 50 Hz grid, so the row's verdict depended on the grid.
     - medium
     - Closed. fc is read on a local cubic curve of dB over log frequency through the four grid
       points around each interval (``measure()`` and ``curve_db()`` in ``aafmeas/cutoff.py``), and
       butterworth_shape reads the response on the same curve.
     - ``tests/test_cutoff.py`` on the bench's own grid: test_fine_cutoff_on_bench_grid,
       test_fine_cutoff_between_every_grid_pair and test_cutoff_garbled_sweep_fails.
   * - U5
     - CI did not fit its time. On a clean clone of b30447d with 8 cores, one aaf4 mismatch deck took
       about 90 s against 14 s for aaf, and aaf4 runs 240 of them, so on a machine with two cores
       CI would not finish within its time limit.
     - high
     - The time of each aaf4 deck is split into parsing, operating point and transient, and cut
       without dropping a row, corner or sample. The CPU time of the whole run is budgeted.
     - ``.ci/run`` prints its wall time, its CPU time and the ten longest bench runs. The time
       findings are in the design failure notes, section "CI time".
   * - U6
     - CI failed at random because parallel PCell builds collided. signoff builds the planted faults
       side by side, each with ``make gds-BLOCK``, and the kit's PCell library writes and then
       deletes fixed-name files in the temp directory when it is imported. On a clean clone of
       b30447d two fault builds lost ``/tmp/via_stack_code_pre.py`` and ``/tmp/bondpad_code_pre.py``,
       both faults were not caught and aaf ended in SIGNOFF FAIL.
     - high
     - Closed. Every PCell run gets a TMPDIR of its own under ``build/tmp/`` (target ``gds-%`` of
       the Makefile).
     - ``tests/test_parallel_build.py`` builds gds-trimcap and gds-aafnet with ``make -j2`` from an
       empty ``build/``, ten rounds in a copy of the tree.
   * - U7
     - A README figure did not match a run of the same circuit. The README gave aaf's offset as
       3.23 mV (3 sigma, fast_hot) from run ``ci-a92f6bd`` and said that aaf had not changed since,
       but the bias block's layout script had changed in between, and ``signoff run`` on a clean
       clone of b30447d read 3.887 mV twice, 0.11 mV from the 4 mV stretch row.
     - medium
     - Every figure of the README and the datasheet names the run that made it.
     - Every figure of the README and the datasheet, read again from the final CI run.

Of the lesser findings, ``aafmeas/loop.py`` began its search for the -180 deg point one grid step
above the crossover, so a loop that reached -180 deg within that step got no gain margin (three
equal poles at a gain of 7 read none for a true 1.16 dB). No verdict changed, because such a loop
also fails its phase margin row. The search now starts in the crossover's own interval and takes the
first crossing at or above the crossover. test_gain_margin_within_the_crossover_step and
test_gain_margin_far_above_the_crossover in ``tests/test_loop.py`` cover it, and
test_crossing_within_the_crossover_step covers the same step in the downward margin. Three slips of
the datasheet (the on-chip part of rin1, the string that gives cbody and the script of bias4) are
corrected.
