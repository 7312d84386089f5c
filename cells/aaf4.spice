* ==============================================================================
* aaf4.spice                 Fourth-order anti-alias filter top, wiring only
* ==============================================================================
* Four integrators in a leapfrog of the doubly terminated ladder (sizing/
* ladder.py). Every crossing lives in aafnet4; here every op-amp's p output
* returns through its capacitor to the summing node that drives its vinn pin,
* as in aaf. The bias block bias4 feeds each op-amp two thirds of ibias, so
* that the four op-amps and the bias stay within the power budget.

.subckt aaf4 inp inn outp outn ibias trim0 trim1 trim2 vdd vss

* bias and resistor network
xbias   ibias ib1 ib2 ib3 ib4 trim0 trim1 trim2 vdd vss      bias4
xnet    inp inn vcm s1p s1n v1p v1n s2p s2n v2p v2n s3p s3n v3p v3n s4p s4n outp outn vss aafnet4

* integrator 1, source termination
xop1    s1n s1p v1p v1n vcm cm1 cm1 ib1  vdd vss             opamp
xc1p    s1p v1p trim0 trim1 trim2 vdd vss                    trimcap
xc1n    s1n v1n trim0 trim1 trim2 vdd vss                    trimcap

* integrator 2, lossless
xop2    s2n s2p v2p v2n vcm cm2 cm2 ib2  vdd vss             opamp
xc2p    s2p v2p trim0 trim1 trim2 vdd vss                    trimcap
xc2n    s2n v2n trim0 trim1 trim2 vdd vss                    trimcap

* integrator 3, lossless
xop3    s3n s3p v3p v3n vcm cm3 cm3 ib3  vdd vss             opamp
xc3p    s3p v3p trim0 trim1 trim2 vdd vss                    trimcap
xc3n    s3n v3n trim0 trim1 trim2 vdd vss                    trimcap

* integrator 4, load termination, drives the pins
xop4    s4n s4p outp outn vcm cm4 cm4 ib4  vdd vss           opamp
xc4p    s4p outp trim0 trim1 trim2 vdd vss                   trimcap
xc4n    s4n outn trim0 trim1 trim2 vdd vss                   trimcap

* The estimated wire loads between the blocks are no part of the wiring:
* benches/aaf4_loads.inc hangs them on these nets in every filter deck.

.ends aaf4
