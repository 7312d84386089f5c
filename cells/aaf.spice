* ==============================================================================
* aaf.spice                  Anti-alias filter top, wiring only
* ==============================================================================
* Integrator 1 sums the input (crossed), its own output through the damping
* resistor (straight) and the output (straight). Integrator 2 takes V1
* crossed. Both crossings live in aafnet; here every op-amp's p output returns
* through its capacitor to the summing node that drives its vinn pin.

.subckt aaf inp inn outp outn ibias trim0 trim1 trim2 vdd vss

* bias and resistor network
xbias   ibias ib1 ib2 trim0 trim1 trim2 vdd vss              bias
xnet    inp inn vcm s1p s1n v1p v1n s2p s2n outp outn vss    aafnet

* integrator 1
xop1    s1n s1p v1p v1n vcm cm1 cm1 ib1 vdd vss              opamp
xc1p    s1p v1p trim0 trim1 trim2 vdd vss                    trimcap
xc1n    s1n v1n trim0 trim1 trim2 vdd vss                    trimcap

* integrator 2
xop2    s2n s2p outp outn vcm cm2 cm2 ib2 vdd vss            opamp
xc2p    s2p outp trim0 trim1 trim2 vdd vss                   trimcap
xc2n    s2n outn trim0 trim1 trim2 vdd vss                   trimcap

* The estimated wire loads between the blocks are no part of the wiring:
* benches/aaf_loads.inc hangs them on these nets in every filter deck.

.ends aaf
