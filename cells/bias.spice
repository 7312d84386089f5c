* ==============================================================================
* bias.spice                 Cascoded bias mirror and trim pin pulls
* ==============================================================================
* Every mirror ratio is built from units equal to its reference: NMOS 8/2 um
* (ng=2) from the diode at pin ibias, PMOS 8/2 um (ng=2) from the turnaround.
* Five branches of 5 uA (ibias, turnaround, cascode bias, ib1, ib2) draw
* 25.1 to 26.4 uA in all.

.subckt bias ibias ib1 ib2 trim0 trim1 trim2 vdd vss

* ------------------------------------------------------------------------------
* Input stack
* ------------------------------------------------------------------------------
* The input unit is a plain diode, because a cascode above it would need its
* VDS and the diode's to add up to one VGS, less than their two VDsat at
* fast_hot. A diode of the cascode's size on top sets the NMOS cascode gate
* at pin ibias, so the turnaround unit under its cascode sees the diode's
* VGS as its VDS and copies it without a DIBL error.
xmni     ngate ngate vss   vss  sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u    $ unit, gm/ID 17
xmnic    ibias ibias ngate vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u    $ cascode gate, gm/ID 20

* ------------------------------------------------------------------------------
* Turnaround
* ------------------------------------------------------------------------------
xmnt     ntmid ngate vss   vss  sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmntc    pgate ibias ntmid vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* The PMOS unit is narrow so that its VSG exceeds the two VDsat of unit and
* cascode by 90 mV at fast_hot. Any longer and the NMOS cascode above loses
* saturation at slow_cold.
xmpt     ptmid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u      $ unit, gm/ID 10
xmptc    pgate pcas  ptmid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u  $ cascode, gm/ID 21

* ------------------------------------------------------------------------------
* PMOS cascode bias
* ------------------------------------------------------------------------------
* A unit sink pulls its current through a 38 kohm drop and a diode of the
* cascode's size, which leaves the PMOS units 0.17 to 0.27 V of VSD. The sink is
* not cascoded, since pcas leaves it no room at slow_cold, and it carries
* 5.1 to 6.2 uA.
xmnb     pcas  ngate vss   vss  sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmpb     pcas  pcas  pbtop vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xrpb     vdd   pbtop vss        rppd w=0.5u l=36.7u b=1                                 $ two legs

* ------------------------------------------------------------------------------
* Outputs to the op-amps
* ------------------------------------------------------------------------------
xmp1     p1mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp1c    ib1   pcas  p1mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp2     p2mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp2c    ib2   pcas  p2mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* ------------------------------------------------------------------------------
* Trim pin pulls
* ------------------------------------------------------------------------------
* An open trim pin would float to its inverters' threshold. Each pin is held
* at code 3 (trim2 low, trim1 and trim0 high), the centre code, which keeps
* the typical filter within its cutoff row untrimmed. The pulls are starved
* copies of the mirror units, 31 to 38 nA against a driven pin, and carry no
* current once the pin sits at its rail.
xmpu0    trim0 pgate vdd   vdd  sg13_lv_pmos w=0.5u l=25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpu1    trim1 pgate vdd   vdd  sg13_lv_pmos w=0.5u l=25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd2    trim2 ngate vss   vss  sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends bias
