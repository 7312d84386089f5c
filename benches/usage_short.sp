short: output outp shorted to a rail for 20 us, then released
* ==============================================================================
* usage_short.sp             Output shorted to a rail and released
* ==============================================================================

.include fixture.inc

vinp    srcp   0      dc {vicm} ac 0.5
vinn    srcn   0      dc {vicm} ac 0.5 180

* 1 ohm switches from outp to ground and to vdd, so a short to vdd draws its
* current through vsup as a board short would
vshort  outp   shorted 0
sground shorted 0     ground_on 0  short
ssupply shorted vdd   supply_on 0  short
vground ground_on 0   dc 0
vsupply supply_on 0   dc 0
.model short sw vt=0.5 vh=0 ron=1 roff=1e12

.control
.include trim.inc

* 0.4 V differential DC input, the peak of the THD row's 0.8 Vppd
let level = @vinp[dc]
let high = level + 0.2
let low = level - 0.2
alter vinp dc = $&high
alter vinn dc = $&low
op
.include guard.inc

* Closed from 5 to 25 us, then 30 us to recover. Each run starts from the
* operating point with both switches open.
foreach rail 0 1
  if $rail
    set target = supply
    alter @vground[pwl] = [ 0 0 55u 0 ]
    alter @vsupply[pwl] = [ 0 0 5u 0 5.01u 1 25u 1 25.01u 0 ]
  else
    set target = ground
    alter @vground[pwl] = [ 0 0 5u 0 5.01u 1 25u 1 25.01u 0 ]
    alter @vsupply[pwl] = [ 0 0 55u 0 ]
  end
  tran 20n 55u
  linearize v(outp) v(outn) i(vsup) i(vshort)

  * outputs before the short, currents over its last 10 us
  let idd = -i(vsup)
  let before = time lt 5u
  let shorted = (time ge 15u) * (time le 25u)
  let closed = (time ge 5u) * (time le 25u)
  let before_p = mean(v(outp) * before) / mean(before)
  let before_n = mean(v(outn) * before) / mean(before)
  let idle_ua = 1e6 * mean(idd * before) / mean(before)
  let idd_ma = 1e3 * mean(idd * shorted) / mean(shorted)
  let peak_ma = 1e3 * vecmax(idd * closed)
  let short_ma = 1e3 * abs(mean(i(vshort) * shorted) / mean(shorted))
  let outp_v = before_p
  let outn_v = before_n
  echo "{$target}_outp_v = $&outp_v"
  echo "{$target}_outn_v = $&outn_v"
  echo "{$target}_idle_ua = $&idle_ua"
  echo "{$target}_idd_ma = $&idd_ma"
  echo "{$target}_idd_peak_ma = $&peak_ma"
  echo "{$target}_short_ma = $&short_ma"

  * last sample after release with either output beyond 1 % of its level
  let released = time ge 25u
  let outside_p = abs(v(outp) - before_p) gt 0.01 * abs(before_p)
  let outside_n = abs(v(outn) - before_n) gt 0.01 * abs(before_n)
  let outside = ((outside_p + outside_n) gt 0) * released
  let ending = outside[length(outside) - 1]
  if ending gt 0
    echo "short: $target short left an output beyond 1 % at the end of the run, no recovery figure"
  else
    let recover_us = 1e6 * (vecmax(time * outside) - 25u)
    if recover_us lt 0
      let recover_us = 0
    end
    echo "{$target}_recover_us = $&recover_us"
  end
end
.endc

.end
