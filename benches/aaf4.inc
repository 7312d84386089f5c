* ==============================================================================
* aaf4.inc                   Fourth-order filter for the shared fixture
* ==============================================================================
* signoff/aaf4.toml includes this file in every deck, and benches/fixture.inc
* places the filter of this order. ngspice expands the instances of every
* branch of an .if before it drops the branches not taken, so the aaf top
* that is not simulated still needs the blocks of its own: their schematics,
* which no figure of this configuration uses.

.param order=4
.include ../cells/aafnet.spice
.include ../cells/bias.spice
