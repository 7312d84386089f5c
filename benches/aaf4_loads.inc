* ==============================================================================
* aaf4_loads.inc             Estimated wire loads between the blocks of aaf4
* ==============================================================================
* benches/fixture.inc includes this file with aaf4, placed as xdut, so the
* loads hang on the nets of cells/aaf4.spice, which is wiring only and the
* schematic that a drawn top is compared with. The probed copy that the
* loop-gain bench places as xdut keeps the same net names on the network side.
* The output pins' loads sit on the fixture's own outp and outn.
*
* The leaf blocks are drawn and extracted, the wires between them are not, so
* these loads stay estimates, as in aaf. Summing nodes are kept short beside
* their op-amp. Each output runs to its capacitor banks and to the network,
* whose resistor strings stand beside the op-amps in order; op-amp 4's also
* to the pins.
xw1     xdut.s1p    0    cparasitic c=10f
xw2     xdut.s1n    0    cparasitic c=10f
xw3     xdut.s2p    0    cparasitic c=10f
xw4     xdut.s2n    0    cparasitic c=10f
xw5     xdut.s3p    0    cparasitic c=10f
xw6     xdut.s3n    0    cparasitic c=10f
xw7     xdut.s4p    0    cparasitic c=10f
xw8     xdut.s4n    0    cparasitic c=10f
xw9     xdut.v1p    0    cparasitic c=40f
xw10    xdut.v1n    0    cparasitic c=40f
xw11    xdut.v2p    0    cparasitic c=40f
xw12    xdut.v2n    0    cparasitic c=40f
xw13    xdut.v3p    0    cparasitic c=40f
xw14    xdut.v3n    0    cparasitic c=40f
xw15    outp        0    cparasitic c=60f
xw16    outn        0    cparasitic c=60f
xw17    xdut.vcm    0    cparasitic c=60f
xw18    xdut.cm1    0    cparasitic c=5f
xw19    xdut.cm2    0    cparasitic c=5f
xw20    xdut.cm3    0    cparasitic c=5f
xw21    xdut.cm4    0    cparasitic c=5f
xw22    xdut.ib1    0    cparasitic c=20f
xw23    xdut.ib2    0    cparasitic c=20f
xw24    xdut.ib3    0    cparasitic c=20f
xw25    xdut.ib4    0    cparasitic c=20f
