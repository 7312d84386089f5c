* ==============================================================================
* aaf_open_nodesets.inc      Operating-point starts of the filter's named nets
* ==============================================================================
* Written by benches/nodesets.py from benches/opdump.sp at the corners
* typ, slow_cold, fast_hot, fast_cold; regenerate with make nodesets, do not edit.
* Each value is the quadratic in the supply through the corners' operating
* points; a node set only starts Newton's method, so the solution stays the
* circuit's own.
* These are the nets of the trim-pins-open bench's second filter,
* at the values of the fixture's filter at code 3.

.nodeset v(ibiaso)={0.5902 + (vdd-1.2)*(-1.0203 + 2.7566*(vdd-1.2))}
.nodeset v(outno)={0.6020 + (vdd-1.2)*(-0.0024 + 0.0040*(vdd-1.2))}
.nodeset v(outpo)={0.6020 + (vdd-1.2)*(-0.0024 + 0.0040*(vdd-1.2))}
.nodeset v(xopen.cm1)={0.6020 + (vdd-1.2)*(-0.0024 + 0.0034*(vdd-1.2))}
.nodeset v(xopen.cm2)={0.6020 + (vdd-1.2)*(-0.0024 + 0.0035*(vdd-1.2))}
.nodeset v(xopen.ib1)={0.4907 + (vdd-1.2)*(-0.2333 + 0.8365*(vdd-1.2))}
.nodeset v(xopen.ib2)={0.4907 + (vdd-1.2)*(-0.2333 + 0.8365*(vdd-1.2))}
.nodeset v(xopen.s1n)={0.6013 + (vdd-1.2)*(-0.0015 + 0.0031*(vdd-1.2))}
.nodeset v(xopen.s1p)={0.6013 + (vdd-1.2)*(-0.0015 + 0.0031*(vdd-1.2))}
.nodeset v(xopen.s2n)={0.6020 + (vdd-1.2)*(-0.0021 + 0.0069*(vdd-1.2))}
.nodeset v(xopen.s2p)={0.6020 + (vdd-1.2)*(-0.0021 + 0.0069*(vdd-1.2))}
.nodeset v(xopen.v1n)={0.6020 + (vdd-1.2)*(-0.0023 + 0.0039*(vdd-1.2))}
.nodeset v(xopen.v1p)={0.6020 + (vdd-1.2)*(-0.0023 + 0.0039*(vdd-1.2))}
.nodeset v(xopen.vcm)={0.6000 + (vdd-1.2)*(-0.0001 + 0.0001*(vdd-1.2))}
.nodeset v(xopen.xbias.ngate)={0.2856 + (vdd-1.2)*(-0.4609 + 1.2219*(vdd-1.2))}
.nodeset v(xopen.xbias.ntmid)={0.2892 + (vdd-1.2)*(-0.3765 + 1.0705*(vdd-1.2))}
.nodeset v(xopen.xbias.p1mid)={0.9787 + (vdd-1.2)*(0.6279 + 0.2101*(vdd-1.2))}
.nodeset v(xopen.xbias.p2mid)={0.9787 + (vdd-1.2)*(0.6279 + 0.2101*(vdd-1.2))}
.nodeset v(xopen.xbias.pbtop)={0.9844 + (vdd-1.2)*(0.6650 + 0.1386*(vdd-1.2))}
.nodeset v(xopen.xbias.pcas)={0.5518 + (vdd-1.2)*(1.1143 + -0.7644*(vdd-1.2))}
.nodeset v(xopen.xbias.pgate)={0.6880 + (vdd-1.2)*(1.4859 + -0.2359*(vdd-1.2))}
.nodeset v(xopen.xbias.ptmid)={0.9801 + (vdd-1.2)*(0.6422 + 0.2141*(vdd-1.2))}
.nodeset v(xopen.xop1.casn)={0.2019 + (vdd-1.2)*(0.2494 + -0.5788*(vdd-1.2))}
.nodeset v(xopen.xop1.casp)={0.2019 + (vdd-1.2)*(0.2494 + -0.5788*(vdd-1.2))}
.nodeset v(xopen.xop1.cmtail)={0.3210 + (vdd-1.2)*(0.5716 + -1.6461*(vdd-1.2))}
.nodeset v(xopen.xop1.nbias)={0.3144 + (vdd-1.2)*(-0.3957 + 0.8917*(vdd-1.2))}
.nodeset v(xopen.xop1.o1n)={0.8076 + (vdd-1.2)*(1.5401 + -0.9942*(vdd-1.2))}
.nodeset v(xopen.xop1.o1p)={0.8076 + (vdd-1.2)*(1.5401 + -0.9942*(vdd-1.2))}
.nodeset v(xopen.xop1.pcm)={0.6929 + (vdd-1.2)*(1.4377 + -0.1207*(vdd-1.2))}
.nodeset v(xopen.xop1.pload)={0.6885 + (vdd-1.2)*(1.4439 + -0.1433*(vdd-1.2))}
.nodeset v(xopen.xop1.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xopen.xop1.tail)={0.3630 + (vdd-1.2)*(0.4504 + -1.4864*(vdd-1.2))}
.nodeset v(xopen.xop1.zn)={0.8076 + (vdd-1.2)*(1.5401 + -0.9942*(vdd-1.2))}
.nodeset v(xopen.xop1.zp)={0.8076 + (vdd-1.2)*(1.5401 + -0.9942*(vdd-1.2))}
.nodeset v(xopen.xop2.casn)={0.2019 + (vdd-1.2)*(0.2494 + -0.5788*(vdd-1.2))}
.nodeset v(xopen.xop2.casp)={0.2019 + (vdd-1.2)*(0.2494 + -0.5788*(vdd-1.2))}
.nodeset v(xopen.xop2.cmtail)={0.3210 + (vdd-1.2)*(0.5716 + -1.6460*(vdd-1.2))}
.nodeset v(xopen.xop2.nbias)={0.3144 + (vdd-1.2)*(-0.3957 + 0.8917*(vdd-1.2))}
.nodeset v(xopen.xop2.o1n)={0.8076 + (vdd-1.2)*(1.5401 + -0.9943*(vdd-1.2))}
.nodeset v(xopen.xop2.o1p)={0.8076 + (vdd-1.2)*(1.5401 + -0.9943*(vdd-1.2))}
.nodeset v(xopen.xop2.pcm)={0.6929 + (vdd-1.2)*(1.4377 + -0.1205*(vdd-1.2))}
.nodeset v(xopen.xop2.pload)={0.6884 + (vdd-1.2)*(1.4439 + -0.1434*(vdd-1.2))}
.nodeset v(xopen.xop2.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xopen.xop2.tail)={0.3635 + (vdd-1.2)*(0.4500 + -1.4830*(vdd-1.2))}
.nodeset v(xopen.xop2.zn)={0.8076 + (vdd-1.2)*(1.5401 + -0.9943*(vdd-1.2))}
.nodeset v(xopen.xop2.zp)={0.8076 + (vdd-1.2)*(1.5401 + -0.9943*(vdd-1.2))}
