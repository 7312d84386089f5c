* ==============================================================================
* fixture.inc                Shared supply, bias, trim and load fixture
* ==============================================================================

.include ../cells/aaf.spice
.include ../cells/aaf4.spice
.include aaf_probed.spice
.include aaf4_probed.spice

* The filter comes from the configuration: benches/aaf.inc or aaf4.inc, in
* its [spice] include, sets its order, which the control sections read too.
.csparam order = {order}
.option noinit

* trim code, centre by default
.param t0=1 t1=1 t2=0

* supply and bias
vsup    vdd    0      {vdd}
iref    vdd    ibias  {ibias}

* trim pins
vtrim0  trim0  0      {t0*vdd}
vtrim1  trim1  0      {t1*vdd}
vtrim2  trim2  0      {t2*vdd}

* filter, or its probed copy in the loop-gain bench, and its loads
.param probed=0
.if (order == 2 && probed == 0)
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf
.endif
.if (order == 2 && probed == 1)
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf_probed
.endif
.if (order == 4 && probed == 0)
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf4
.endif
.if (order == 4 && probed == 1)
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf4_probed
.endif
* aaf4 starts near its operating point. From all nodes at zero, the first
* Newton steps at slow_cold drive its network's rppd bars far past their
* model's voltage range and the matrix turns singular, so gmin and source
* stepping fail.
.if (order == 4)
.nodeset v(xdut.s1p)={vicm} v(xdut.s1n)={vicm} v(xdut.v1p)={vicm} v(xdut.v1n)={vicm}
.nodeset v(xdut.s2p)={vicm} v(xdut.s2n)={vicm} v(xdut.v2p)={vicm} v(xdut.v2n)={vicm}
.nodeset v(xdut.s3p)={vicm} v(xdut.s3n)={vicm} v(xdut.v3p)={vicm} v(xdut.v3n)={vicm}
.nodeset v(xdut.s4p)={vicm} v(xdut.s4n)={vicm} v(outp)={vicm} v(outn)={vicm} v(xdut.vcm)={vicm}
.endif
.if (order == 4 && probed == 1)
.nodeset v(xdut.v1p_amp)={vicm} v(xdut.v1n_amp)={vicm} v(xdut.v2p_amp)={vicm} v(xdut.v2n_amp)={vicm}
.nodeset v(xdut.v3p_amp)={vicm} v(xdut.v3n_amp)={vicm} v(xdut.outp_amp)={vicm} v(xdut.outn_amp)={vicm}
.endif
rsrcp   srcp   inp    {rsrc}
rsrcn   srcn   inn    {rsrc}
cloadp  outp   0      {cload}
cloadn  outn   0      {cload}
