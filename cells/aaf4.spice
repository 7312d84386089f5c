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

* estimated wire loads between blocks
* The leaf blocks are drawn and extracted, the wires between them are not, so
* these loads stay estimates, as in aaf. Summing nodes are kept short beside
* their op-amp. Each output runs to its capacitor banks and to the network,
* whose resistor strings stand beside the op-amps in order; op-amp 4's also
* to the pins.
xw1     s1p  vss  cparasitic c=10f
xw2     s1n  vss  cparasitic c=10f
xw3     s2p  vss  cparasitic c=10f
xw4     s2n  vss  cparasitic c=10f
xw5     s3p  vss  cparasitic c=10f
xw6     s3n  vss  cparasitic c=10f
xw7     s4p  vss  cparasitic c=10f
xw8     s4n  vss  cparasitic c=10f
xw9     v1p  vss  cparasitic c=40f
xw10    v1n  vss  cparasitic c=40f
xw11    v2p  vss  cparasitic c=40f
xw12    v2n  vss  cparasitic c=40f
xw13    v3p  vss  cparasitic c=40f
xw14    v3n  vss  cparasitic c=40f
xw15    outp vss  cparasitic c=60f
xw16    outn vss  cparasitic c=60f
xw17    vcm  vss  cparasitic c=60f
xw18    cm1  vss  cparasitic c=5f
xw19    cm2  vss  cparasitic c=5f
xw20    cm3  vss  cparasitic c=5f
xw21    cm4  vss  cparasitic c=5f
xw22    ib1  vss  cparasitic c=20f
xw23    ib2  vss  cparasitic c=20f
xw24    ib3  vss  cparasitic c=20f
xw25    ib4  vss  cparasitic c=20f

.ends aaf4
