* ==============================================================================
* opamp.spice                Two-stage Miller op-amp with CMFB
* ==============================================================================
* Sizes come from the tables of sizing/gmid.py, with gm/ID at tt 27 C. Every
* mirror ratio is built from separate units equal to its reference: NMOS 8/4 um
* (ng=2) from the diode at pin ib, PMOS 8/2 um (ng=2) from the CMFB diode.

.subckt opamp vinp vinn voutp voutn vcm cms cmi ib vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* A plain diode under a 36 kohm drop, which sets the sink cascode gate 0.18 V
* above the mirror gate. A cascode in the reference would need its VDS and the
* diode's to add up to one VGS, which at fast_hot is less than their two
* VDsat, so it left saturation there. The diode's VDS now sits near the
* tail's, which keeps the tail within 6 % of its unit current.
xmref    nbias nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u    $ unit, gm/ID 13.6
xrref    ib    nbias vss        rppd w=0.5u l=69u

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* Tail from four units, 20.5 uA at typical. The pair runs at gm/ID 25 (31 at
* slow_cold, with VGS within 5 mV of threshold); 576 um2 per side gives
* sigma(Vos) of about 0.33 mV together with the loads and the network.
xmt1     tail  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmt2     tail  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmt3     tail  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmt4     tail  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

xmip1    o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip2    o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip3    o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip4    o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip5    o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip6    o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip7    o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip8    o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip9    o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip10   o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip11   o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmip12   o1p   vinp  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u

xmin1    o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin2    o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin3    o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin4    o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin5    o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin6    o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin7    o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin8    o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin9    o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin10   o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin11   o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xmin12   o1n   vinn  tail  vss  sg13_lv_nmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u

* ------------------------------------------------------------------------------
* First-stage loads
* ------------------------------------------------------------------------------
* Two PMOS units per side at gm/ID 10, gate driven by the CMFB only. The
* units are wide so that the diode's VSG comes close to the loads' VDS, which
* is the second stage's VSG. The loads then copy the diode without a DIBL
* error, which would otherwise show as output common-mode offset.
xmlp1    o1p   pload vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmlp2    o1p   pload vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmln1    o1n   pload vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmln2    o1n   pload vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* PMOS common source at gm/ID 20, 35 uA per side from seven cascoded units.
xm2p     voutp o1p   vdd   vdd  sg13_lv_pmos w=96u l=0.5u ng=24 as=19.4p ad=18.2p ps=113.7u pd=105.1u
xm2n     voutn o1n   vdd   vdd  sg13_lv_pmos w=96u l=0.5u ng=24 as=19.4p ad=18.2p ps=113.7u pd=105.1u

xmcp1    voutp ib    casp  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcp2    voutp ib    casp  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcp3    voutp ib    casp  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcp4    voutp ib    casp  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcp5    voutp ib    casp  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcp6    voutp ib    casp  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcp7    voutp ib    casp  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbp1    casp  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbp2    casp  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbp3    casp  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbp4    casp  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbp5    casp  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbp6    casp  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbp7    casp  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

xmcn1    voutn ib    casn  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcn2    voutn ib    casn  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcn3    voutn ib    casn  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcn4    voutn ib    casn  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcn5    voutn ib    casn  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcn6    voutn ib    casn  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcn7    voutn ib    casn  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbn1    casn  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbn2    casn  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbn3    casn  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbn4    casn  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbn5    casn  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbn6    casn  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbn7    casn  nbias vss   vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* The nulling resistor is kept below about 1/gm1 of the pair. Above the zero
* the loop gain flattens at gm1 Rz times the feedback factor, and with the
* earlier 6 kohm that shelf stayed above unity when cold and fast, which
* pushed the crossover out to 50 MHz. The larger Miller capacitor buys back
* the margin that op-amp 2 loses with 2 pF on its outputs.
* The bottom plate sits on the output, the low-impedance side.
xrzp     o1p   zp    vss        rppd w=1u l=13u                                          $ 3.45 kohm
xrzn     o1n   zn    vss        rppd w=1u l=13u
xccp     zp    voutp            cap_cmim w=39u l=39u                                     $ 2.3 pF, loop crossover 11 to 25 MHz
xccn     zn    voutn            cap_cmim w=39u l=39u

* ------------------------------------------------------------------------------
* Output common-mode sense
* ------------------------------------------------------------------------------
* Serpentines of 38 legs, with l the length of one leg as the PDK cell draws it
xrsp     voutp cms   vss        rppd w=0.5u l=19.555u b=37                              $ 400 kohm, 8 times the filter load
xrsn     voutn cms   vss        rppd w=0.5u l=19.555u b=37
xcsp     cms   voutp            cap_cmim w=14.1u l=14.1u                                 $ 300 fF bypass, keeps the CM loop above 60 deg
xcsn     cms   voutn            cap_cmim w=14.1u l=14.1u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* The cmi side diode alone drives the loads, so the loop can take their
* current from zero to twice the nominal 10 uA per side. At 16/0.5 um the
* pair's VGS keeps its tail low enough for it to stay saturated at ff, 85 C
* and 1.08 V, where it has the least room.
xmct1    cmtail nbias vss  vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmct2    cmtail nbias vss  vss  sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmc1     pload cmi   cmtail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u    $ gm/ID 27
xmc2     pcm   vcm   cmtail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmd1     pload pload vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmd2     pcm   pcm   vdd   vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* ------------------------------------------------------------------------------
* Start-up aid
* ------------------------------------------------------------------------------
* A starved pull-up against a sense device on cms. Below about 0.3 V on cms
* (0.26 V at fast_hot, 0.38 V at slow_cold) the sense device lets go and su
* turns on the pull-downs of the first-stage outputs, about 110 uA each. In
* normal operation su sits near ground and only the pull-up current flows.
xmsu     su    vss   vdd   vdd  sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pull-up, 0.65 to 1.1 uA
xmss     su    cms   vss   vss  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ sense
xmsp     o1p   su    vss   vss  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn     o1n   su    vss   vss  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends opamp
