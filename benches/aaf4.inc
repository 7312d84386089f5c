* ==============================================================================
* aaf4.inc                   Fourth-order filter for the shared fixture
* ==============================================================================
* signoff/aaf4.toml includes this file in every deck, and benches/fixture.inc
* places the filter of this order.

.param order=4

* The op-amp deck, which the model bench runs, loads its op-amps with aaf's
* network and bias block, so their schematics stay here.
.include ../cells/aafnet.spice
.include ../cells/bias.spice

* The fixture's .if would expand the aaf top in every deck, and its
* probed copy in the loop-gain bench, since ngspice expands the instances of
* a branch not taken as well. ngspice keeps the first definition of a
* subcircuit and ignores a later one with a warning, so these empty ones, read
* before the fixture's, leave nothing of the other filter to expand.
.subckt aaf inp inn outp outn ibias trim0 trim1 trim2 vdd vss
.ends aaf
.subckt aaf_probed inp inn outp outn ibias trim0 trim1 trim2 vdd vss
.ends aaf_probed
