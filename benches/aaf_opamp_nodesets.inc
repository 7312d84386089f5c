* ==============================================================================
* aaf_opamp_nodesets.inc     Operating-point starts of the filter's named nets
* ==============================================================================
* Written by benches/nodesets.py from benches/opdump.sp at the corners
* typ, slow_cold, fast_hot, fast_cold; regenerate with make nodesets, do not edit.
* Each value is the quadratic in the supply through the corners' operating
* points; a node set only starts Newton's method, so the solution stays the
* circuit's own.
* These are the nets of the op-amp bench's op-amps A and B,
* at the values of the fixture's filter at code 3.

.nodeset v(bref)={0.5902 + (vdd-1.2)*(-1.0203 + 2.7566*(vdd-1.2))}
.nodeset v(ib1)={0.4907 + (vdd-1.2)*(-0.2333 + 0.8365*(vdd-1.2))}
.nodeset v(ib2)={0.4907 + (vdd-1.2)*(-0.2333 + 0.8365*(vdd-1.2))}
.nodeset v(xbias.ngate)={0.2856 + (vdd-1.2)*(-0.4609 + 1.2219*(vdd-1.2))}
.nodeset v(xbias.ntmid)={0.2892 + (vdd-1.2)*(-0.3765 + 1.0705*(vdd-1.2))}
.nodeset v(xbias.p1mid)={0.9787 + (vdd-1.2)*(0.6279 + 0.2101*(vdd-1.2))}
.nodeset v(xbias.p2mid)={0.9787 + (vdd-1.2)*(0.6279 + 0.2101*(vdd-1.2))}
.nodeset v(xbias.pbtop)={0.9844 + (vdd-1.2)*(0.6650 + 0.1386*(vdd-1.2))}
.nodeset v(xbias.pcas)={0.5518 + (vdd-1.2)*(1.1143 + -0.7644*(vdd-1.2))}
.nodeset v(xbias.pgate)={0.6880 + (vdd-1.2)*(1.4859 + -0.2359*(vdd-1.2))}
.nodeset v(xbias.ptmid)={0.9801 + (vdd-1.2)*(0.6422 + 0.2141*(vdd-1.2))}
.nodeset v(xa.casn)={0.2019 + (vdd-1.2)*(0.2494 + -0.5788*(vdd-1.2))}
.nodeset v(xa.casp)={0.2019 + (vdd-1.2)*(0.2494 + -0.5788*(vdd-1.2))}
.nodeset v(xa.cmtail)={0.3210 + (vdd-1.2)*(0.5716 + -1.6461*(vdd-1.2))}
.nodeset v(xa.nbias)={0.3144 + (vdd-1.2)*(-0.3957 + 0.8917*(vdd-1.2))}
.nodeset v(xa.o1n)={0.8076 + (vdd-1.2)*(1.5401 + -0.9942*(vdd-1.2))}
.nodeset v(xa.o1p)={0.8076 + (vdd-1.2)*(1.5401 + -0.9942*(vdd-1.2))}
.nodeset v(xa.pcm)={0.6929 + (vdd-1.2)*(1.4377 + -0.1207*(vdd-1.2))}
.nodeset v(xa.pload)={0.6885 + (vdd-1.2)*(1.4439 + -0.1433*(vdd-1.2))}
.nodeset v(xa.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xa.tail)={0.3630 + (vdd-1.2)*(0.4504 + -1.4864*(vdd-1.2))}
.nodeset v(xa.zn)={0.8076 + (vdd-1.2)*(1.5401 + -0.9942*(vdd-1.2))}
.nodeset v(xa.zp)={0.8076 + (vdd-1.2)*(1.5401 + -0.9942*(vdd-1.2))}
.nodeset v(xb.casn)={0.2019 + (vdd-1.2)*(0.2494 + -0.5788*(vdd-1.2))}
.nodeset v(xb.casp)={0.2019 + (vdd-1.2)*(0.2494 + -0.5788*(vdd-1.2))}
.nodeset v(xb.cmtail)={0.3210 + (vdd-1.2)*(0.5716 + -1.6460*(vdd-1.2))}
.nodeset v(xb.nbias)={0.3144 + (vdd-1.2)*(-0.3957 + 0.8917*(vdd-1.2))}
.nodeset v(xb.o1n)={0.8076 + (vdd-1.2)*(1.5401 + -0.9943*(vdd-1.2))}
.nodeset v(xb.o1p)={0.8076 + (vdd-1.2)*(1.5401 + -0.9943*(vdd-1.2))}
.nodeset v(xb.pcm)={0.6929 + (vdd-1.2)*(1.4377 + -0.1205*(vdd-1.2))}
.nodeset v(xb.pload)={0.6884 + (vdd-1.2)*(1.4439 + -0.1434*(vdd-1.2))}
.nodeset v(xb.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xb.tail)={0.3635 + (vdd-1.2)*(0.4500 + -1.4830*(vdd-1.2))}
.nodeset v(xb.zn)={0.8076 + (vdd-1.2)*(1.5401 + -0.9943*(vdd-1.2))}
.nodeset v(xb.zp)={0.8076 + (vdd-1.2)*(1.5401 + -0.9943*(vdd-1.2))}
