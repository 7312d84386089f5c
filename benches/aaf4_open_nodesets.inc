* ==============================================================================
* aaf4_open_nodesets.inc     Operating-point starts of the filter's named nets
* ==============================================================================
* Written by benches/nodesets.py from benches/opdump.sp at the corners
* typ, slow_cold, fast_hot, fast_cold; regenerate with make nodesets, do not edit.
* Each value is the quadratic in the supply through the corners' operating
* points; a node set only starts Newton's method, so the solution stays the
* circuit's own.
* These are the nets of the trim-pins-open bench's second filter,
* at the values of the fixture's filter at code 3.

.nodeset v(ibiaso)={0.5902 + (vdd-1.2)*(-1.0203 + 2.7566*(vdd-1.2))}
.nodeset v(outno)={0.6020 + (vdd-1.2)*(-0.0025 + 0.0048*(vdd-1.2))}
.nodeset v(outpo)={0.6020 + (vdd-1.2)*(-0.0025 + 0.0048*(vdd-1.2))}
.nodeset v(xopen.cm1)={0.6020 + (vdd-1.2)*(-0.0026 + 0.0044*(vdd-1.2))}
.nodeset v(xopen.cm2)={0.6020 + (vdd-1.2)*(-0.0026 + 0.0044*(vdd-1.2))}
.nodeset v(xopen.cm3)={0.6020 + (vdd-1.2)*(-0.0026 + 0.0044*(vdd-1.2))}
.nodeset v(xopen.cm4)={0.6020 + (vdd-1.2)*(-0.0026 + 0.0044*(vdd-1.2))}
.nodeset v(xopen.ib1)={0.4051 + (vdd-1.2)*(-0.3066 + 1.0458*(vdd-1.2))}
.nodeset v(xopen.ib2)={0.4051 + (vdd-1.2)*(-0.3066 + 1.0458*(vdd-1.2))}
.nodeset v(xopen.ib3)={0.4051 + (vdd-1.2)*(-0.3066 + 1.0458*(vdd-1.2))}
.nodeset v(xopen.ib4)={0.4051 + (vdd-1.2)*(-0.3066 + 1.0458*(vdd-1.2))}
.nodeset v(xopen.s1n)={0.6011 + (vdd-1.2)*(-0.0014 + 0.0033*(vdd-1.2))}
.nodeset v(xopen.s1p)={0.6011 + (vdd-1.2)*(-0.0014 + 0.0033*(vdd-1.2))}
.nodeset v(xopen.s2n)={0.6020 + (vdd-1.2)*(-0.0023 + 0.0068*(vdd-1.2))}
.nodeset v(xopen.s2p)={0.6020 + (vdd-1.2)*(-0.0023 + 0.0068*(vdd-1.2))}
.nodeset v(xopen.s3n)={0.6020 + (vdd-1.2)*(-0.0024 + 0.0064*(vdd-1.2))}
.nodeset v(xopen.s3p)={0.6020 + (vdd-1.2)*(-0.0024 + 0.0064*(vdd-1.2))}
.nodeset v(xopen.s4n)={0.6020 + (vdd-1.2)*(-0.0024 + 0.0056*(vdd-1.2))}
.nodeset v(xopen.s4p)={0.6020 + (vdd-1.2)*(-0.0024 + 0.0056*(vdd-1.2))}
.nodeset v(xopen.v1n)={0.6020 + (vdd-1.2)*(-0.0025 + 0.0048*(vdd-1.2))}
.nodeset v(xopen.v1p)={0.6020 + (vdd-1.2)*(-0.0025 + 0.0048*(vdd-1.2))}
.nodeset v(xopen.v2n)={0.6020 + (vdd-1.2)*(-0.0025 + 0.0049*(vdd-1.2))}
.nodeset v(xopen.v2p)={0.6020 + (vdd-1.2)*(-0.0025 + 0.0049*(vdd-1.2))}
.nodeset v(xopen.v3n)={0.6020 + (vdd-1.2)*(-0.0025 + 0.0049*(vdd-1.2))}
.nodeset v(xopen.v3p)={0.6020 + (vdd-1.2)*(-0.0025 + 0.0049*(vdd-1.2))}
.nodeset v(xopen.vcm)={0.6000 + (vdd-1.2)*(-0.0001 + 0.0002*(vdd-1.2))}
.nodeset v(xopen.xbias.ngate)={0.2856 + (vdd-1.2)*(-0.4609 + 1.2219*(vdd-1.2))}
.nodeset v(xopen.xbias.ntmid)={0.2920 + (vdd-1.2)*(-0.3797 + 1.0463*(vdd-1.2))}
.nodeset v(xopen.xbias.p1mid)={0.9390 + (vdd-1.2)*(0.6018 + 0.4728*(vdd-1.2))}
.nodeset v(xopen.xbias.p2mid)={0.9390 + (vdd-1.2)*(0.6018 + 0.4728*(vdd-1.2))}
.nodeset v(xopen.xbias.p3mid)={0.9390 + (vdd-1.2)*(0.6018 + 0.4728*(vdd-1.2))}
.nodeset v(xopen.xbias.p4mid)={0.9390 + (vdd-1.2)*(0.6018 + 0.4728*(vdd-1.2))}
.nodeset v(xopen.xbias.pbtop)={0.9844 + (vdd-1.2)*(0.6650 + 0.1386*(vdd-1.2))}
.nodeset v(xopen.xbias.pcas)={0.5518 + (vdd-1.2)*(1.1143 + -0.7644*(vdd-1.2))}
.nodeset v(xopen.xbias.pgate)={0.7751 + (vdd-1.2)*(1.5250 + -0.7147*(vdd-1.2))}
.nodeset v(xopen.xbias.ptmid)={0.9410 + (vdd-1.2)*(0.6402 + 0.6956*(vdd-1.2))}
.nodeset v(xopen.xop1.casn)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xopen.xop1.casp)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xopen.xop1.cmtail)={0.3346 + (vdd-1.2)*(0.5803 + -1.7499*(vdd-1.2))}
.nodeset v(xopen.xop1.nbias)={0.2874 + (vdd-1.2)*(-0.4149 + 1.0801*(vdd-1.2))}
.nodeset v(xopen.xop1.o1n)={0.8275 + (vdd-1.2)*(1.5519 + -1.1241*(vdd-1.2))}
.nodeset v(xopen.xop1.o1p)={0.8275 + (vdd-1.2)*(1.5519 + -1.1241*(vdd-1.2))}
.nodeset v(xopen.xop1.pcm)={0.7269 + (vdd-1.2)*(1.4558 + -0.3094*(vdd-1.2))}
.nodeset v(xopen.xop1.pload)={0.7229 + (vdd-1.2)*(1.4617 + -0.3310*(vdd-1.2))}
.nodeset v(xopen.xop1.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xopen.xop1.tail)={0.3762 + (vdd-1.2)*(0.4600 + -1.5866*(vdd-1.2))}
.nodeset v(xopen.xop1.zn)={0.8275 + (vdd-1.2)*(1.5519 + -1.1241*(vdd-1.2))}
.nodeset v(xopen.xop1.zp)={0.8275 + (vdd-1.2)*(1.5519 + -1.1241*(vdd-1.2))}
.nodeset v(xopen.xop2.casn)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xopen.xop2.casp)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xopen.xop2.cmtail)={0.3346 + (vdd-1.2)*(0.5803 + -1.7499*(vdd-1.2))}
.nodeset v(xopen.xop2.nbias)={0.2874 + (vdd-1.2)*(-0.4149 + 1.0801*(vdd-1.2))}
.nodeset v(xopen.xop2.o1n)={0.8275 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop2.o1p)={0.8275 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop2.pcm)={0.7269 + (vdd-1.2)*(1.4558 + -0.3093*(vdd-1.2))}
.nodeset v(xopen.xop2.pload)={0.7228 + (vdd-1.2)*(1.4618 + -0.3312*(vdd-1.2))}
.nodeset v(xopen.xop2.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xopen.xop2.tail)={0.3769 + (vdd-1.2)*(0.4592 + -1.5834*(vdd-1.2))}
.nodeset v(xopen.xop2.zn)={0.8275 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop2.zp)={0.8275 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop3.casn)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xopen.xop3.casp)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xopen.xop3.cmtail)={0.3346 + (vdd-1.2)*(0.5803 + -1.7499*(vdd-1.2))}
.nodeset v(xopen.xop3.nbias)={0.2874 + (vdd-1.2)*(-0.4149 + 1.0801*(vdd-1.2))}
.nodeset v(xopen.xop3.o1n)={0.8276 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop3.o1p)={0.8276 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop3.pcm)={0.7269 + (vdd-1.2)*(1.4558 + -0.3093*(vdd-1.2))}
.nodeset v(xopen.xop3.pload)={0.7228 + (vdd-1.2)*(1.4618 + -0.3312*(vdd-1.2))}
.nodeset v(xopen.xop3.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xopen.xop3.tail)={0.3769 + (vdd-1.2)*(0.4591 + -1.5837*(vdd-1.2))}
.nodeset v(xopen.xop3.zn)={0.8276 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop3.zp)={0.8276 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop4.casn)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xopen.xop4.casp)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xopen.xop4.cmtail)={0.3346 + (vdd-1.2)*(0.5803 + -1.7499*(vdd-1.2))}
.nodeset v(xopen.xop4.nbias)={0.2874 + (vdd-1.2)*(-0.4149 + 1.0801*(vdd-1.2))}
.nodeset v(xopen.xop4.o1n)={0.8276 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop4.o1p)={0.8276 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop4.pcm)={0.7269 + (vdd-1.2)*(1.4558 + -0.3093*(vdd-1.2))}
.nodeset v(xopen.xop4.pload)={0.7228 + (vdd-1.2)*(1.4618 + -0.3311*(vdd-1.2))}
.nodeset v(xopen.xop4.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xopen.xop4.tail)={0.3769 + (vdd-1.2)*(0.4591 + -1.5844*(vdd-1.2))}
.nodeset v(xopen.xop4.zn)={0.8276 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xopen.xop4.zp)={0.8276 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
