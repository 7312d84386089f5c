* ==============================================================================
* aaf.inc                    Second-order filter for the shared fixture
* ==============================================================================
* signoff/aaf.toml includes this file in every deck, and benches/fixture.inc
* places the filter of this order. ngspice expands the instances of every
* branch of an .if before it drops the branches not taken, so the aaf4 top
* that is not simulated still needs the blocks of its own: their schematics,
* which no figure of this configuration uses.

.param order=2
.include ../cells/aafnet4.spice
.include ../cells/bias4.spice
