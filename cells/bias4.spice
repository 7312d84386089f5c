* ==============================================================================
* bias4.spice                Bias block of aaf4, four outputs
* ==============================================================================
* The bias block of aaf with four outputs at two thirds of ibias. Every mirror
* ratio is built from units equal to its reference: NMOS 8/2 um (ng=2) from
* the diode at pin ibias, PMOS 8/2 um (ng=2) under their cascodes. The
* turnaround diode is three PMOS units and each output two.

.subckt bias4 ibias ib1 ib2 ib3 ib4 trim0 trim1 trim2 vdd vss

* ------------------------------------------------------------------------------
* Input stack
* ------------------------------------------------------------------------------
xmni     ngate ngate vss   vss  sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u    $ unit, gm/ID 17
xmnic    ibias ibias ngate vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u    $ cascode gate, gm/ID 20

* ------------------------------------------------------------------------------
* Turnaround
* ------------------------------------------------------------------------------
xmnt     ntmid ngate vss   vss  sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmntc    pgate ibias ntmid vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* three PMOS units share the 5 uA, so each output of two carries 3.3 uA
xmpt1    ptmid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmpt2    ptmid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmpt3    ptmid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmptc1   pgate pcas  ptmid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmptc2   pgate pcas  ptmid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmptc3   pgate pcas  ptmid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* ------------------------------------------------------------------------------
* PMOS cascode bias
* ------------------------------------------------------------------------------
xmnb     pcas  ngate vss   vss  sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmpb     pcas  pcas  pbtop vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xrpb     vdd   pbtop vss        rppd w=0.5u l=36.7u b=1                                 $ two legs

* ------------------------------------------------------------------------------
* Outputs to the op-amps
* ------------------------------------------------------------------------------
xmp1a    p1mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp1b    p1mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp1ca   ib1   pcas  p1mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp1cb   ib1   pcas  p1mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp2a    p2mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp2b    p2mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp2ca   ib2   pcas  p2mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp2cb   ib2   pcas  p2mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp3a    p3mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp3b    p3mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp3ca   ib3   pcas  p3mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp3cb   ib3   pcas  p3mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp4a    p4mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp4b    p4mid pgate vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp4ca   ib4   pcas  p4mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp4cb   ib4   pcas  p4mid vdd  sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* ------------------------------------------------------------------------------
* Trim pin pulls
* ------------------------------------------------------------------------------
* An open trim pin would float to its inverters' threshold. Each pin is held
* at code 3 (trim2 low, trim1 and trim0 high), the centre code.
xmpu0    trim0 pgate vdd   vdd  sg13_lv_pmos w=0.5u l=25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpu1    trim1 pgate vdd   vdd  sg13_lv_pmos w=0.5u l=25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd2    trim2 ngate vss   vss  sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends bias4
