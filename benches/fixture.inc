* ==============================================================================
* fixture.inc                Shared supply, bias, trim and load fixture
* ==============================================================================

.include ../cells/aaf.spice
.include ../cells/aaf4.spice

* The order comes from the configuration: benches/aaf.inc or aaf4.inc, in its
* [spice] include, sets it, which the control sections read too.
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

* The filter of that order, unless a deck sets probed=1 and places the copy
* with loop-gain probes itself. ngspice expands the instances of a branch that
* is not taken as well, so each deck expands both filters, and only the
* loop-gain bench their probed copies too.
.param probed=0
.if (order == 2 && probed == 0)
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf
.endif
.if (order == 4 && probed == 0)
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf4
.endif

* Operating-point starts of the filter's named nets, written by
* benches/nodesets.py. ngspice refuses a node set on a net that the circuit
* lacks, so they sit here with the filter rather than in the order's include.
.if (order == 2)
.include aaf_nodesets.inc
.endif
.if (order == 4)
.include aaf4_nodesets.inc
.endif

* Estimated wire loads between the blocks, on the nets of the filter placed
* as xdut (plain or probed); the top schematics are wiring only.
.if (order == 2)
.include aaf_loads.inc
.endif
.if (order == 4)
.include aaf4_loads.inc
.endif

* source resistance and sampling load
rsrcp   srcp   inp    {rsrc}
rsrcn   srcn   inn    {rsrc}
cloadp  outp   0      {cload}
cloadn  outn   0      {cload}
