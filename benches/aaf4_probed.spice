* ==============================================================================
* aaf4_probed.spice          Filter top with loop-gain probes
* ==============================================================================
* Written by benches/probe_top.py from cells/aaf4.spice; regenerate, do not edit.

.subckt aaf4_probed inp inn outp outn ibias trim0 trim1 trim2 vdd vss

* bias and resistor network
xbias   ibias ib1 ib2 ib3 ib4 trim0 trim1 trim2 vdd vss      bias4
xnet    inp inn vcm s1p s1n v1p v1n s2p s2n v2p v2n s3p s3n v3p v3n s4p s4n outp outn vss aafnet4

* integrator 1, source termination
xop1    s1n s1p v1p_amp v1n_amp vcm cm1_sense cm1 ib1 vdd vss opamp
xc1p    s1p v1p trim0 trim1 trim2 vdd vss                    trimcap
xc1n    s1n v1n trim0 trim1 trim2 vdd vss                    trimcap

* integrator 2, lossless
xop2    s2n s2p v2p_amp v2n_amp vcm cm2_sense cm2 ib2 vdd vss opamp
xc2p    s2p v2p trim0 trim1 trim2 vdd vss                    trimcap
xc2n    s2n v2n trim0 trim1 trim2 vdd vss                    trimcap

* integrator 3, lossless
xop3    s3n s3p v3p_amp v3n_amp vcm cm3_sense cm3 ib3 vdd vss opamp
xc3p    s3p v3p trim0 trim1 trim2 vdd vss                    trimcap
xc3n    s3n v3n trim0 trim1 trim2 vdd vss                    trimcap

* integrator 4, load termination, drives the pins
xop4    s4n s4p outp_amp outn_amp vcm cm4_sense cm4 ib4 vdd vss opamp
xc4p    s4p outp trim0 trim1 trim2 vdd vss                   trimcap
xc4n    s4n outn trim0 trim1 trim2 vdd vss                   trimcap

* The estimated wire loads between the blocks are no part of the wiring:
* benches/aaf4_loads.inc hangs them on these nets in every filter deck.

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
vdm2p    v2p          v2p_amp      dc 0 ac 0
vdm2n    v2n          v2n_amp      dc 0 ac 0
idm2p    vss          v2p_amp      dc 0 ac 0
idm2n    vss          v2n_amp      dc 0 ac 0
vcm2     cm2          cm2_sense    dc 0 ac 0
icm2     vss          cm2_sense    dc 0 ac 0

* xop3 outputs and common-mode join
vdm3p    v3p          v3p_amp      dc 0 ac 0
vdm3n    v3n          v3n_amp      dc 0 ac 0
idm3p    vss          v3p_amp      dc 0 ac 0
idm3n    vss          v3n_amp      dc 0 ac 0
vcm3     cm3          cm3_sense    dc 0 ac 0
icm3     vss          cm3_sense    dc 0 ac 0

* xop4 outputs and common-mode join
vdm4p    outp         outp_amp     dc 0 ac 0
vdm4n    outn         outn_amp     dc 0 ac 0
idm4p    vss          outp_amp     dc 0 ac 0
idm4n    vss          outn_amp     dc 0 ac 0
vcm4     cm4          cm4_sense    dc 0 ac 0
icm4     vss          cm4_sense    dc 0 ac 0

.ends aaf4_probed
