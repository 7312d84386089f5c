resistors: filter network resistance at the corner
* ==============================================================================
* resistors.sp               Filter resistor network at DC
* ==============================================================================
* Every port sits at vicm. One port at a time is raised by 10 mV, and the
* current into the summing node behind a resistor gives that resistor alone,
* since every other branch to that node stays at zero volts across.

vinp    inp   0     dc {vicm}
vinn    inn   0     dc {vicm}
vcm     vcm   0     dc {vicm}
vs1p    s1p   0     dc {vicm}
vs1n    s1n   0     dc {vicm}
vv1p    v1p   0     dc {vicm}
vv1n    v1n   0     dc {vicm}
vs2p    s2p   0     dc {vicm}
vs2n    s2n   0     dc {vicm}
voutp   outp  0     dc {vicm}
voutn   outn  0     dc {vicm}

xdut    inp inn vcm s1p s1n v1p v1n s2p s2n outp outn 0    aafnet

.control
set num_threads=1

* Each op opens a new plot, so levels travel as strings.
op
let level = v(vcm) + 10m
set base = "$&v(vcm)"
set level = "$&level"

* input resistors, crossed
alter vinp dc = $level
op
set rin_p = "$&i(vs1n)"
alter vinp dc = $base
alter vinn dc = $level
op
let rin = 10m / i(vs1p) / 2e3 + 10m / $rin_p / 2e3
echo "rin_kohm = $&rin"
alter vinn dc = $base

* damping, straight, and R2, crossed
alter vv1p dc = $level
op
set rdamp_p = "$&i(vs1p)"
set r2_p = "$&i(vs2n)"
alter vv1p dc = $base
alter vv1n dc = $level
op
let rdamp = 10m / i(vs1n) / 2e3 + 10m / $rdamp_p / 2e3
let r2 = 10m / i(vs2p) / 2e3 + 10m / $r2_p / 2e3
echo "rdamp_kohm = $&rdamp"
echo "r2_kohm = $&r2"

set r2_n = "$&i(vs2p)"
set rdamp_n = "$&i(vs1n)"
alter vv1n dc = $base

* output feedback, straight
alter voutp dc = $level
op
set rfb_p = "$&i(vs1p)"
alter voutp dc = $base
alter voutn dc = $level
op
let rfb = 10m / i(vs1n) / 2e3 + 10m / $rfb_p / 2e3
echo "rfb_kohm = $&rfb"

* Ratios to the feedback resistor on each side, as currents at one step: R2 is
* two whole units (design ratio 2), the damping resistor 48.1 kohm (design
* ratio 0.962). The worse side is printed.
let r2_error_p = abs($rfb_p / $r2_p / 2 - 1) * 100
let r2_error_n = abs(i(vs1n) / $r2_n / 2 - 1) * 100
let r2_ratio_error = (r2_error_p + r2_error_n) / 2 + abs(r2_error_p - r2_error_n) / 2
echo "r2_ratio_error_pct = $&r2_ratio_error"
let rdamp_error_p = abs($rfb_p / $rdamp_p / 0.962 - 1) * 100
let rdamp_error_n = abs(i(vs1n) / $rdamp_n / 0.962 - 1) * 100
let rdamp_ratio_error = (rdamp_error_p + rdamp_error_n) / 2 + abs(rdamp_error_p - rdamp_error_n) / 2
echo "rdamp_ratio_error_pct = $&rdamp_ratio_error"
.endc

.end
