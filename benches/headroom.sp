headroom: op-amp outputs against the rails at the states' peaking frequencies
* ==============================================================================
* headroom.sp                Op-amp output headroom, 0.8 Vppd in the passband
* ==============================================================================
* The drive is the specification's 0.8 Vppd (0.2 V a side), which the filter
* passes at 0 dB in its passband. Each inner state has its largest gain at its
* own frequency, so the drive is applied in turn at each state's peaking
* frequency as sizing/ladder.py computes it for the trimmed cutoff of 250 kHz.
* Every op-amp output's highest and lowest point over two settled periods
* gives its headroom to vdd and to vss; the figure is the least of all.

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

vinp    srcp   0      dc {vicm} sin({vicm}  0.2 200k)
vinn    srcn   0      dc {vicm} sin({vicm} -0.2 200k)

.control
.include trim.inc

* Peaking frequencies of V1, V2 and V3 of aaf4 as multiples of the cutoff,
* as sizing/ladder.py prints them. aaf's V1 is its output's derivative times
* R2 C, s H(s) of a second-order Butterworth, which peaks at the cutoff. Each
* transient makes a new plot, so the running figures are kept in variables.
if order eq 4
  set peakings = ( 1.19 0.82 0.60 )
else
  set peakings = ( 1.00 )
end
let centre = @vinp[dc]
let supply = @vsup[dc]
set centre = "$&centre"
set supply = "$&supply"
set headroom = "$supply"
set swing1 = 0
set swing2 = 0
set swing3 = 0
set swing4 = 0
foreach ratio $peakings
  let tone = 250e3 * $ratio
  alter @vinp[sin] = [ $centre 0.2 $&tone ]
  alter @vinn[sin] = [ $centre -0.2 $&tone ]
  * 15 us to settle (the slowest pole decays by 1 / e in 1.7 us), then two
  * periods at 100 points each
  let step = 1 / tone / 100
  let stop = 15u + 2 / tone
  tran $&step $&stop 15u $&step
  .include guard.inc
  if order eq 4
    let hi1 = vecmax(v(xdut.v1p)) + (vecmax(v(xdut.v1n)) - vecmax(v(xdut.v1p))) * (vecmax(v(xdut.v1n)) gt vecmax(v(xdut.v1p)))
    let lo1 = vecmin(v(xdut.v1p)) + (vecmin(v(xdut.v1n)) - vecmin(v(xdut.v1p))) * (vecmin(v(xdut.v1n)) lt vecmin(v(xdut.v1p)))
    let hi2 = vecmax(v(xdut.v2p)) + (vecmax(v(xdut.v2n)) - vecmax(v(xdut.v2p))) * (vecmax(v(xdut.v2n)) gt vecmax(v(xdut.v2p)))
    let lo2 = vecmin(v(xdut.v2p)) + (vecmin(v(xdut.v2n)) - vecmin(v(xdut.v2p))) * (vecmin(v(xdut.v2n)) lt vecmin(v(xdut.v2p)))
    let hi3 = vecmax(v(xdut.v3p)) + (vecmax(v(xdut.v3n)) - vecmax(v(xdut.v3p))) * (vecmax(v(xdut.v3n)) gt vecmax(v(xdut.v3p)))
    let lo3 = vecmin(v(xdut.v3p)) + (vecmin(v(xdut.v3n)) - vecmin(v(xdut.v3p))) * (vecmin(v(xdut.v3n)) lt vecmin(v(xdut.v3p)))
  else
    let hi1 = vecmax(v(xdut.v1p)) + (vecmax(v(xdut.v1n)) - vecmax(v(xdut.v1p))) * (vecmax(v(xdut.v1n)) gt vecmax(v(xdut.v1p)))
    let lo1 = vecmin(v(xdut.v1p)) + (vecmin(v(xdut.v1n)) - vecmin(v(xdut.v1p))) * (vecmin(v(xdut.v1n)) lt vecmin(v(xdut.v1p)))
    let hi2 = hi1
    let lo2 = lo1
    let hi3 = hi1
    let lo3 = lo1
  end
  let hi4 = vecmax(v(outp)) + (vecmax(v(outn)) - vecmax(v(outp))) * (vecmax(v(outn)) gt vecmax(v(outp)))
  let lo4 = vecmin(v(outp)) + (vecmin(v(outn)) - vecmin(v(outp))) * (vecmin(v(outn)) lt vecmin(v(outp)))
  * least headroom of this run, to either rail, and the running least
  let room = $headroom
  let top = hi1 + (hi2 - hi1) * (hi2 gt hi1)
  let top = top + (hi3 - top) * (hi3 gt top)
  let top = top + (hi4 - top) * (hi4 gt top)
  let bottom = lo1 + (lo2 - lo1) * (lo2 lt lo1)
  let bottom = bottom + (lo3 - bottom) * (lo3 lt bottom)
  let bottom = bottom + (lo4 - bottom) * (lo4 lt bottom)
  let least = ($supply - top) + (bottom - ($supply - top)) * (bottom lt ($supply - top))
  let room = room + (least - room) * (least lt room)
  set headroom = "$&room"
  * peak swing about the common mode: half the span of both sides together
  let s = $swing1
  let s = s + ((hi1 - lo1) / 2 - s) * ((hi1 - lo1) / 2 gt s)
  set swing1 = "$&s"
  let s = $swing2
  let s = s + ((hi2 - lo2) / 2 - s) * ((hi2 - lo2) / 2 gt s)
  set swing2 = "$&s"
  let s = $swing3
  let s = s + ((hi3 - lo3) / 2 - s) * ((hi3 - lo3) / 2 gt s)
  set swing3 = "$&s"
  let s = $swing4
  let s = s + ((hi4 - lo4) / 2 - s) * ((hi4 - lo4) / 2 gt s)
  set swing4 = "$&s"
end

let headroom_mv = 1e3 * $headroom
echo "headroom_mv = $&headroom_mv"
let v1_peak_mv = 1e3 * $swing1
echo "v1_peak_mv = $&v1_peak_mv"
if order eq 4
  let v2_peak_mv = 1e3 * $swing2
  let v3_peak_mv = 1e3 * $swing3
  echo "v2_peak_mv = $&v2_peak_mv"
  echo "v3_peak_mv = $&v3_peak_mv"
end
let out_peak_mv = 1e3 * $swing4
echo "out_peak_mv = $&out_peak_mv"
.endc

.end
