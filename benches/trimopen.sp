trimopen: filter with its trim pins left open
* ==============================================================================
* trimopen.sp                Trim pins open, default code and its cost
* ==============================================================================

* Filter xdut of the fixture is driven at code 3, the pulls' default.
.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

vinp    srcp   0      dc {vicm} ac 0.5
vinn    srcn   0      dc {vicm} ac 0.5 180

* ------------------------------------------------------------------------------
* Second filter with the trim pins open
* ------------------------------------------------------------------------------
vsupo   vddo   0      dc {vdd} pwl(0 0 10u {vdd})
irefo   vddo   ibiaso {ibias}
vinpo   srcpo  0      dc {vicm}
vinno   srcno  0      dc {vicm}
rsrcpo  srcpo  inpo   {rsrc}
rsrcno  srcno  inno   {rsrc}
cloadpo outpo  0      {cload}
cloadno outno  0      {cload}
* the filter of the configuration's order, as in the fixture
.if (order == 2)
xopen   inpo inno outpo outno ibiaso open0 open1 open2 vddo 0    aaf
.endif
.if (order == 4)
xopen   inpo inno outpo outno ibiaso open0 open1 open2 vddo 0    aaf4
.endif

* its operating-point starts, as those of xdut in the fixture
.if (order == 2)
.include aaf_open_nodesets.inc
.endif
.if (order == 4)
.include aaf4_open_nodesets.inc
.endif

.control
let supply = @vsup[dc]
set vcorner = "$&supply"
let level = @vtrim0[dc]
set level0 = "$&level"
let level = @vtrim1[dc]
set level1 = "$&level"
let level = @vtrim2[dc]
set level2 = "$&level"

* ------------------------------------------------------------------------------
* Start from all nodes at 0 V
* ------------------------------------------------------------------------------
* A floating pin can make an operating point wrong, so the open pins are read
* at the end of a transient. Both filters see the same 10 us supply ramp, and
* the driven pins ramp with it.
alter @vsup[pwl] = [ 0 0 10u $vcorner ]
alter @vtrim0[pwl] = [ 0 0 10u $level0 ]
alter @vtrim1[pwl] = [ 0 0 10u $level1 ]
alter @vtrim2[pwl] = [ 0 0 10u $level2 ]
tran 100n 40u uic
.include guard.inc

* the open filter must have started as well
meas tran open_vp find v(outpo) at = 40u
meas tran open_vn find v(outno) at = 40u
meas tran open_icm find v(srcpo) at = 40u
let open_cm_mv = 1e3 * ((open_vp + open_vn) / 2 - open_icm)
if abs(open_cm_mv) ge 50
  echo "trimopen: open filter's output common mode $&open_cm_mv mV off its input, no figure"
  quit
end

meas tran open0_v find v(open0) at = 40u
meas tran open1_v find v(open1) at = 40u
meas tran open2_v find v(open2) at = 40u
set open0 = "$&open0_v"
set open1 = "$&open1_v"
set open2 = "$&open2_v"
echo "trim0_v = $open0"
echo "trim1_v = $open1"
echo "trim2_v = $open2"

* Supply currents over the last 10 us. Each includes its 5 uA bias input.
let idd_open = -i(vsupo)
let idd_driven = -i(vsup)
meas tran open_a avg idd_open from = 30u to = 40u
meas tran driven_a avg idd_driven from = 30u to = 40u

* The magnitude is printed, since a fall in current is as much a fault.
let added_ua = 1e6 * abs(open_a - driven_a)
let open_ua = 1e6 * open_a
let driven_ua = 1e6 * driven_a
echo "idd_open_ua = $&open_ua"
echo "idd_driven_ua = $&driven_ua"
echo "added_ua = $&added_ua"

* ------------------------------------------------------------------------------
* Pull current against a pin driven opposite its default
* ------------------------------------------------------------------------------
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $vcorner
op
let pull0 = abs(i(vtrim0))
let pull1 = abs(i(vtrim1))
let pull2 = abs(i(vtrim2))
let pull_na = 1e9 * pull0
if pull1 gt pull0
  let pull_na = 1e9 * pull1
end
if 1e9 * pull2 gt pull_na
  let pull_na = 1e9 * pull2
end
echo "pull_na = $&pull_na"

* ------------------------------------------------------------------------------
* Response at the open pins' levels
* ------------------------------------------------------------------------------
alter vtrim0 dc = $open0
alter vtrim1 dc = $open1
alter vtrim2 dc = $open2

* 1 V differential source, so h is the gain
ac dec 40 1k 10meg
let h = mag(v(outp) - v(outn))
wrdata cutoff.dat h
.endc

.end
