* ==============================================================================
* aaf_loads.inc              Estimated wire loads between the blocks of aaf
* ==============================================================================
* benches/fixture.inc includes this file with aaf, placed as xdut, so the
* loads hang on the nets of cells/aaf.spice, which is wiring only and the
* schematic that a drawn top is compared with. The probed copy that the
* loop-gain bench places as xdut keeps the same net names on the network side.
* The output pins' loads sit on the fixture's own outp and outn.
*
* The four leaf blocks are drawn and extracted, the wires between them are
* not, so these loads stay estimates. Summing nodes are kept short beside
* their op-amp, and outputs run to the capacitor banks and, for integrator 2,
* to the pins.
xw1     xdut.s1p    0    cparasitic c=10f
xw2     xdut.s1n    0    cparasitic c=10f
xw3     xdut.s2p    0    cparasitic c=10f
xw4     xdut.s2n    0    cparasitic c=10f
xw5     xdut.v1p    0    cparasitic c=40f
xw6     xdut.v1n    0    cparasitic c=40f
xw7     outp        0    cparasitic c=60f
xw8     outn        0    cparasitic c=60f
xw9     xdut.vcm    0    cparasitic c=30f
xw10    xdut.cm1    0    cparasitic c=5f
xw11    xdut.cm2    0    cparasitic c=5f
xw12    xdut.ib1    0    cparasitic c=20f
xw13    xdut.ib2    0    cparasitic c=20f
