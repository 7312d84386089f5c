* ==============================================================================
* aaf_probed.spice           Filter top with loop-gain probes
* ==============================================================================
* Written by benches/probe_top.py from cells/aaf.spice; regenerate, do not edit.

.subckt aaf_probed inp inn outp outn ibias trim0 trim1 trim2 vdd vss

* bias and resistor network
xbias   ibias ib1 ib2 trim0 trim1 trim2 vdd vss              bias
xnet    inp inn vcm s1p s1n v1p v1n s2p s2n outp outn vss    aafnet

* integrator 1
xop1    s1n s1p v1p_amp v1n_amp vcm cm1_sense cm1 ib1 vdd vss opamp
xc1p    s1p v1p trim0 trim1 trim2 vdd vss                    trimcap
xc1n    s1n v1n trim0 trim1 trim2 vdd vss                    trimcap

* integrator 2
xop2    s2n s2p outp_amp outn_amp vcm cm2_sense cm2 ib2 vdd vss opamp
xc2p    s2p outp trim0 trim1 trim2 vdd vss                   trimcap
xc2n    s2n outn trim0 trim1 trim2 vdd vss                   trimcap

* estimated wire loads between blocks
* The four leaf blocks are drawn and extracted, the wires between them are
* not, so these loads stay estimates. Summing nodes are kept short beside
* their op-amp, and outputs run to the capacitor banks and, for integrator 2,
* to the pins.
xw1     s1p  vss  cparasitic c=10f
xw2     s1n  vss  cparasitic c=10f
xw3     s2p  vss  cparasitic c=10f
xw4     s2n  vss  cparasitic c=10f
xw5     v1p  vss  cparasitic c=40f
xw6     v1n  vss  cparasitic c=40f
xw7     outp vss  cparasitic c=60f
xw8     outn vss  cparasitic c=60f
xw9     vcm  vss  cparasitic c=30f
xw10    cm1  vss  cparasitic c=5f
xw11    cm2  vss  cparasitic c=5f
xw12    ib1  vss  cparasitic c=20f
xw13    ib2  vss  cparasitic c=20f

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------

* xop1 outputs and common-mode join
vdm1p    v1p          v1p_amp      dc 0 ac 0
vdm1n    v1n          v1n_amp      dc 0 ac 0
idm1p    vss          v1p_amp      dc 0 ac 0
idm1n    vss          v1n_amp      dc 0 ac 0
vcm1     cm1          cm1_sense    dc 0 ac 0
icm1     vss          cm1_sense    dc 0 ac 0

* xop2 outputs and common-mode join
vdm2p    outp         outp_amp     dc 0 ac 0
vdm2n    outn         outn_amp     dc 0 ac 0
idm2p    vss          outp_amp     dc 0 ac 0
idm2n    vss          outn_amp     dc 0 ac 0
vcm2     cm2          cm2_sense    dc 0 ac 0
icm2     vss          cm2_sense    dc 0 ac 0

.ends aaf_probed
