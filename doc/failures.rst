.. ==============================================================================
.. failures.rst               Design failures met, with cause and fix
.. ==============================================================================

1. Design failures
==================

Each entry records a design step that failed in simulation, its cause and the fix that was kept.

1.1 Trim switch four times too narrow
-------------------------------------

The first estimate of 30 to 35 um for the 4 Cu switch left about 8 kohm at ss, 1.08 V and -40 C
once the 50 mV threshold allowance was applied, against the 2.1 kohm limit. At that corner the PMOS
with its bulk at vdd sits at threshold, and a 10 um device measured 7.9 kohm with its gate at 0 V and
31.8 kohm with it at 50 mV. The switch of one Cu unit is now 44 um in eight 5.5 um fingers, 176 um for
the 4 Cu group, which gives 1.63 kohm with the allowance and 428 ohm without it (trimcap testbench at
slow_cold).

1.2 Narrow switch fingers do not scale with width
-------------------------------------------------

Switches drawn with 2 um fingers had a higher resistance per um of width than 5.5 um fingers, so the
width alone did not predict the on-resistance. The size was rechecked with the 5.5 um fingers that
the cell uses.
