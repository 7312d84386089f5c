* ==============================================================================
* fixture.inc                Shared supply, bias, trim and load fixture
* ==============================================================================

.include ../cells/aaf.spice
.include aaf_probed.spice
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
.if (probed == 1)
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf_probed
.else
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf
.endif
rsrcp   srcp   inp    {rsrc}
rsrcn   srcn   inn    {rsrc}
cloadp  outp   0      {cload}
cloadn  outn   0      {cload}
