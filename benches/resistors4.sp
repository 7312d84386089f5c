resistors4: aaf4 resistor network at the corner
* ==============================================================================
* resistors4.sp              aaf4 resistor network at DC
* ==============================================================================
* Every port sits at vicm. One source pin at a time is raised by 10 mV, and
* the current into the summing node behind each branch from that pin gives
* that branch alone, since every other branch to that node stays at zero
* volts across. The design ratios are the unit counts in resistors4_units.inc.

.include resistors4_units.inc

* KLU, because Sparse 1.3 takes about 40 s for each op among the 8,000
* wiring capacitors of the extracted network, and KLU under a second.
.option klu

vinp    inp   0     dc {vicm}
vinn    inn   0     dc {vicm}
vcm     vcm   0     dc {vicm}
vs1p    s1p   0     dc {vicm}
vs1n    s1n   0     dc {vicm}
vv1p    v1p   0     dc {vicm}
vv1n    v1n   0     dc {vicm}
vs2p    s2p   0     dc {vicm}
vs2n    s2n   0     dc {vicm}
vv2p    v2p   0     dc {vicm}
vv2n    v2n   0     dc {vicm}
vs3p    s3p   0     dc {vicm}
vs3n    s3n   0     dc {vicm}
vv3p    v3p   0     dc {vicm}
vv3n    v3n   0     dc {vicm}
vs4p    s4p   0     dc {vicm}
vs4n    s4n   0     dc {vicm}
voutp   outp  0     dc {vicm}
voutn   outn  0     dc {vicm}

xdut    inp inn vcm s1p s1n v1p v1n s2p s2n v2p v2n s3p s3n v3p v3n s4p s4n outp outn 0
+       aafnet4

.control
set num_threads=1

* Each op opens a new plot, so currents travel as strings.
op
let level = v(vcm) + 10m
set base = "$&v(vcm)"
set level = "$&level"

* input pins: rin1, crossed
alter vinp dc = $level
op
set rin1_p = "$&i(vs1n)"
alter vinp dc = $base
alter vinn dc = $level
op
set rin1_n = "$&i(vs1p)"
alter vinn dc = $base

* V1: rd1 straight, r21 crossed
alter vv1p dc = $level
op
set rd1_p = "$&i(vs1p)"
set r21_p = "$&i(vs2n)"
alter vv1p dc = $base
alter vv1n dc = $level
op
set rd1_n = "$&i(vs1n)"
set r21_n = "$&i(vs2p)"
alter vv1n dc = $base

* V2: rf12 straight, r32 crossed
alter vv2p dc = $level
op
set rf12_p = "$&i(vs1p)"
set r32_p = "$&i(vs3n)"
alter vv2p dc = $base
alter vv2n dc = $level
op
set rf12_n = "$&i(vs1n)"
set r32_n = "$&i(vs3p)"
alter vv2n dc = $base

* V3: r23 straight, r43 crossed
alter vv3p dc = $level
op
set r23_p = "$&i(vs2p)"
set r43_p = "$&i(vs4n)"
alter vv3p dc = $base
alter vv3n dc = $level
op
set r23_n = "$&i(vs2n)"
set r43_n = "$&i(vs4p)"
alter vv3n dc = $base

* V4: r34 and rd4, both straight
alter voutp dc = $level
op
set r34_p = "$&i(vs3p)"
set rd4_p = "$&i(vs4p)"
alter voutp dc = $base
alter voutn dc = $level
op
set r34_n = "$&i(vs3n)"
set rd4_n = "$&i(vs4n)"

* Currents of 10 mV across each half, then ratios to rd1 on the same half
* against the ratios of unit counts. The worst branch and half is printed.
let rin1_p = $rin1_p
let rin1_n = $rin1_n
let rd1_p = $rd1_p
let rd1_n = $rd1_n
let rf12_p = $rf12_p
let rf12_n = $rf12_n
let r21_p = $r21_p
let r21_n = $r21_n
let r23_p = $r23_p
let r23_n = $r23_n
let r32_p = $r32_p
let r32_n = $r32_n
let r34_p = $r34_p
let r34_n = $r34_n
let r43_p = $r43_p
let r43_n = $r43_n
let rd4_p = $rd4_p
let rd4_n = $rd4_n

let worst = 0
foreach branch rin1 rd1 rf12 r21 r23 r32 r34 r43 rd4
  let kohm = 10m / {$branch}_p / 2e3 + 10m / {$branch}_n / 2e3
  echo "{$branch}_kohm = $&kohm"
  let design = units_{$branch} / units_rd1
  let error_p = abs(rd1_p / {$branch}_p / design - 1) * 100
  let error_n = abs(rd1_n / {$branch}_n / design - 1) * 100
  let worst = (worst + error_p) / 2 + abs(worst - error_p) / 2
  let worst = (worst + error_n) / 2 + abs(worst - error_n) / 2
end
echo "ratio_error_pct = $&worst"

* Body capacitance of the bars, from the phase lag of rf12, the longest
* string: a uniform RC line lags by w R C / 6 at low w R C. It is given per
* kohm, since every branch is a string of the same unit.
alter vv2p ac = 1
ac lin 1 1meg 1meg
let lag = -ph(i(vs1p) / $rf12_p)
let body = 6 * lag / (2 * pi * 1e6) / (10m / $rf12_p)
let rf12_kohm = 10m / $rf12_p / 1e3
let cbody_ff_per_kohm = 1e15 * body / rf12_kohm
echo "cbody_ff_per_kohm = $&cbody_ff_per_kohm"
.endc

.end
