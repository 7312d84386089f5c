* ==============================================================================
* bias.spice                 Cascoded bias mirror for both op-amps
* ==============================================================================
* Sizes come from sizing/gmid.py. Every branch carries one 5 uA unit, and each
* cascode gate is set by a drop across an rppd resistor in its own diode
* branch, so no separate cascode bias branch is needed.

.subckt bias ibias ib1 ib2 vdd vss

* ------------------------------------------------------------------------------
* Input diode
* ------------------------------------------------------------------------------
* 30 kohm puts the cascode gate 0.15 V above the mirror gate.
xmni     nmid  ngate vss   vss  sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u    $ unit, gm/ID 17
xmnic    ngate ibias nmid  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u    $ cascode, gm/ID 20
xrni     ibias ngate vss        rppd w=0.5u l=58u

* ------------------------------------------------------------------------------
* Turnaround
* ------------------------------------------------------------------------------
xmnt     ntmid ngate vss   vss  sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmntc    pcas  ibias ntmid vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* PMOS diode, wide so that its VSG leaves the NMOS cascode room at slow_cold
xmpt     ptmid pgate vdd   vdd  sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u   $ unit, gm/ID 14
xmptc    pgate pcas  ptmid vdd  sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u   $ cascode, gm/ID 17
xrpt     pgate pcas  vss        rppd w=0.5u l=58u

* ------------------------------------------------------------------------------
* Outputs to the op-amps
* ------------------------------------------------------------------------------
xmp1     p1mid pgate vdd   vdd  sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp1c    ib1   pcas  p1mid vdd  sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp2     p2mid pgate vdd   vdd  sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp2c    ib2   pcas  p2mid vdd  sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xw1      ngate vss  cparasitic c=4f
xw2      pgate vss  cparasitic c=6f
xw3      pcas  vss  cparasitic c=6f
xw4      ibias vss  cparasitic c=4f

.ends bias
