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

* The estimated wire loads between the blocks are no part of the wiring:
* benches/aaf_loads.inc hangs them on these nets in every filter deck.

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
