* ==============================================================================
* aaf.inc                    Second-order filter for the shared fixture
* ==============================================================================
* signoff/aaf.toml includes this file in every deck, and benches/fixture.inc
* places the filter of this order.

.param order=2

* The fixture's .if would expand the aaf4 top in every deck, and its
* probed copy in the loop-gain bench, since ngspice expands the instances of
* a branch not taken as well. ngspice keeps the first definition of a
* subcircuit and ignores a later one with a warning, so these empty ones, read
* before the fixture's, leave nothing of the other filter to expand.
.subckt aaf4 inp inn outp outn ibias trim0 trim1 trim2 vdd vss
.ends aaf4
.subckt aaf4_probed inp inn outp outn ibias trim0 trim1 trim2 vdd vss
.ends aaf4_probed
