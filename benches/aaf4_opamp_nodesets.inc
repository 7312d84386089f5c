* ==============================================================================
* aaf4_opamp_nodesets.inc    Operating-point starts of the filter's named nets
* ==============================================================================
* Written by benches/nodesets.py from benches/opdump.sp at the corners
* typ, slow_cold, fast_hot, fast_cold; regenerate with make nodesets, do not edit.
* Each value is the quadratic in the supply through the corners' operating
* points; a node set only starts Newton's method, so the solution stays the
* circuit's own.
* These are the nets of the op-amp bench's op-amps A and B,
* at the values of the fixture's filter at code 3.

.nodeset v(xa.casn)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xa.casp)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xa.cmtail)={0.3346 + (vdd-1.2)*(0.5803 + -1.7499*(vdd-1.2))}
.nodeset v(xa.nbias)={0.2874 + (vdd-1.2)*(-0.4149 + 1.0801*(vdd-1.2))}
.nodeset v(xa.o1n)={0.8275 + (vdd-1.2)*(1.5519 + -1.1241*(vdd-1.2))}
.nodeset v(xa.o1p)={0.8275 + (vdd-1.2)*(1.5519 + -1.1241*(vdd-1.2))}
.nodeset v(xa.pcm)={0.7269 + (vdd-1.2)*(1.4558 + -0.3094*(vdd-1.2))}
.nodeset v(xa.pload)={0.7229 + (vdd-1.2)*(1.4617 + -0.3310*(vdd-1.2))}
.nodeset v(xa.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xa.tail)={0.3762 + (vdd-1.2)*(0.4600 + -1.5866*(vdd-1.2))}
.nodeset v(xa.zn)={0.8275 + (vdd-1.2)*(1.5519 + -1.1241*(vdd-1.2))}
.nodeset v(xa.zp)={0.8275 + (vdd-1.2)*(1.5519 + -1.1241*(vdd-1.2))}
.nodeset v(xb.casn)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xb.casp)={0.1448 + (vdd-1.2)*(0.1996 + -0.5403*(vdd-1.2))}
.nodeset v(xb.cmtail)={0.3346 + (vdd-1.2)*(0.5803 + -1.7499*(vdd-1.2))}
.nodeset v(xb.nbias)={0.2874 + (vdd-1.2)*(-0.4149 + 1.0801*(vdd-1.2))}
.nodeset v(xb.o1n)={0.8275 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xb.o1p)={0.8275 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xb.pcm)={0.7269 + (vdd-1.2)*(1.4558 + -0.3093*(vdd-1.2))}
.nodeset v(xb.pload)={0.7228 + (vdd-1.2)*(1.4618 + -0.3312*(vdd-1.2))}
.nodeset v(xb.su)={0.0123 + (vdd-1.2)*(0.0239 + -0.0421*(vdd-1.2))}
.nodeset v(xb.tail)={0.3769 + (vdd-1.2)*(0.4592 + -1.5834*(vdd-1.2))}
.nodeset v(xb.zn)={0.8275 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.nodeset v(xb.zp)={0.8275 + (vdd-1.2)*(1.5519 + -1.1242*(vdd-1.2))}
.param ib_start={0.4051 + (vdd-1.2)*(-0.3066 + 1.0458*(vdd-1.2))}
