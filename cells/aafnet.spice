* ==============================================================================
* aafnet.spice               Filter resistor network, rppd
* ==============================================================================
* Every resistor is built from a 2 um wide rppd serpentine with five bends.
* The 50 kohm unit (62.485 um legs, heads included) is repeated for 100 and
* 500 kohm, so ratios and head resistance track. At 2 um the unit spread is
* about 0.05 % (one sigma), and its body capacitance of about 90 fF adds less
* than 5 mrad of phase at the cutoff. No DC current flows, so rppd flicker
* noise does not appear.

.subckt aafnet inp inn vcm s1p s1n v1p v1n s2p s2n outp outn vss

* ------------------------------------------------------------------------------
* Integrator 1
* ------------------------------------------------------------------------------

* input, crossed
* 49 kohm, because the 1 kohm source completes R1. These are the unit's
* serpentine (same width, bends and heads) with legs 1.29 um shorter.
xrin1   inp   s1n   vss  rppd  w=2u  l=61.195u  b=5
xrin2   inn   s1p   vss  rppd  w=2u  l=61.195u  b=5

* damping, straight
* 48.1 kohm, 3.8 % under 50 kohm, which sets Q = Rd / sqrt(Rfb R2) to 0.680
* with ideal op-amps. The op-amps' finite gain-bandwidth and excess phase and
* the summing-node parasitics raise the drawn filter's Q by 3.5 to 5 % over
* the corners, to 0.7071 at their middle. The unit's serpentine with legs
* 2.45 um shorter.
xrdp1   v1p   s1p   vss  rppd  w=2u  l=60.035u  b=5
xrdp2   v1n   s1n   vss  rppd  w=2u  l=60.035u  b=5

* output feedback, straight
xrfb1   outp  s1p   vss  rppd  w=2u  l=62.485u  b=5
xrfb2   outn  s1n   vss  rppd  w=2u  l=62.485u  b=5

* ------------------------------------------------------------------------------
* Integrator 2
* ------------------------------------------------------------------------------

* 100 kohm, crossed, two units each
xrin3a  v1p   r2pm  vss  rppd  w=2u  l=62.485u  b=5
xrin3b  r2pm  s2n   vss  rppd  w=2u  l=62.485u  b=5
xrin4a  v1n   r2nm  vss  rppd  w=2u  l=62.485u  b=5
xrin4b  r2nm  s2p   vss  rppd  w=2u  l=62.485u  b=5

* ------------------------------------------------------------------------------
* Input common-mode sense
* ------------------------------------------------------------------------------

* 500 kohm from each input pin, ten units each
xrcp1   inp   cmp1  vss  rppd  w=2u  l=62.485u  b=5
xrcp2   cmp1  cmp2  vss  rppd  w=2u  l=62.485u  b=5
xrcp3   cmp2  cmp3  vss  rppd  w=2u  l=62.485u  b=5
xrcp4   cmp3  cmp4  vss  rppd  w=2u  l=62.485u  b=5
xrcp5   cmp4  cmp5  vss  rppd  w=2u  l=62.485u  b=5
xrcp6   cmp5  cmp6  vss  rppd  w=2u  l=62.485u  b=5
xrcp7   cmp6  cmp7  vss  rppd  w=2u  l=62.485u  b=5
xrcp8   cmp7  cmp8  vss  rppd  w=2u  l=62.485u  b=5
xrcp9   cmp8  cmp9  vss  rppd  w=2u  l=62.485u  b=5
xrcp10  cmp9  vcm   vss  rppd  w=2u  l=62.485u  b=5

xrcn1   inn   cmn1  vss  rppd  w=2u  l=62.485u  b=5
xrcn2   cmn1  cmn2  vss  rppd  w=2u  l=62.485u  b=5
xrcn3   cmn2  cmn3  vss  rppd  w=2u  l=62.485u  b=5
xrcn4   cmn3  cmn4  vss  rppd  w=2u  l=62.485u  b=5
xrcn5   cmn4  cmn5  vss  rppd  w=2u  l=62.485u  b=5
xrcn6   cmn5  cmn6  vss  rppd  w=2u  l=62.485u  b=5
xrcn7   cmn6  cmn7  vss  rppd  w=2u  l=62.485u  b=5
xrcn8   cmn7  cmn8  vss  rppd  w=2u  l=62.485u  b=5
xrcn9   cmn8  cmn9  vss  rppd  w=2u  l=62.485u  b=5
xrcn10  cmn9  vcm   vss  rppd  w=2u  l=62.485u  b=5

.ends aafnet
