ibias: bias input open or tied to the supply, started from 0 V
* ==============================================================================
* usage_ibias.sp             Bias input open or tied to the supply
* ==============================================================================

.include fixture.inc

* DC level from vinp and vinn, tone from vtonep and vtonen
vinp    srcp   tonep  dc {vicm} ac 0.5
vtonep  tonep  0      dc 0
vinn    srcn   tonen  dc {vicm} ac 0.5 180
vtonen  tonen  0      dc 0

* tie from ibias to vdd, open until altered
rtie    ibias  vdd    1e15

.control
.include trim.inc
op
.include guard.inc

let supply = @vsup[dc]
set vcorner = "$&supply"
let current = @iref[dc]
set iref_level = "$&current"
let level = @vinp[dc]
let high = level + 0.2
let low = level - 0.2
alter vinp dc = $&high
alter vinn dc = $&low

* 10 us supply ramp from 0 V, with the trim pins ramped alongside
let level = @vtrim0[dc]
set level0 = "$&level"
let level = @vtrim1[dc]
set level1 = "$&level"
let level = @vtrim2[dc]
set level2 = "$&level"
alter @vsup[pwl] = [ 0 0 10u $vcorner ]
alter @vtrim0[pwl] = [ 0 0 10u $level0 ]
alter @vtrim1[pwl] = [ 0 0 10u $level1 ]
alter @vtrim2[pwl] = [ 0 0 10u $level2 ]

* 0.4 V differential DC from the start, read from 450 to 500 us, and a 0.2 V
* differential 20 kHz sine added at 500 us, read over the period from 550 to
* 600 us. With the bias input open only leakage biases the op-amps, so their
* outputs move for milliseconds. The run reads them at 500 us and gives their
* drift over the 100 us before.
alter @vtonep[sin] = [ 0 0.1 20k 500u ]
alter @vtonen[sin] = [ 0 -0.1 20k 500u ]

* normal bias, bias input open, bias input tied to vdd through 1 ohm
foreach fault 0 1 2
  if $fault eq 0
    set case = normal
  end
  if $fault eq 1
    set case = open
    alter iref dc = 0
  end
  if $fault eq 2
    set case = tied
    alter iref dc = $iref_level
    alter rtie = 1
  end
  tran 0.5u 600u uic
  linearize v(outp) v(outn) i(vsup)

  * DC window, and the drift of either output into it
  let idd = -i(vsup)
  let window = (time ge 450u) * (time le 500u)
  let earlier = (time ge 350u) * (time le 400u)
  let cm_mv = 1e3 * mean((v(outp) + v(outn)) / 2 * window) / mean(window)
  let out_mv = 1e3 * mean((v(outp) - v(outn)) * window) / mean(window)
  let idd_ua = 1e6 * mean(idd * window) / mean(window)
  let drift_p = mean(v(outp) * window) / mean(window) - mean(v(outp) * earlier) / mean(earlier)
  let drift_n = mean(v(outn) * window) / mean(window) - mean(v(outn) * earlier) / mean(earlier)
  let drift_mv = 1e3 * abs(drift_p)
  if abs(drift_n) gt abs(drift_p)
    let drift_mv = 1e3 * abs(drift_n)
  end
  echo "{$case}_cm_mv = $&cm_mv"
  echo "{$case}_out_mv = $&out_mv"
  echo "{$case}_idd_ua = $&idd_ua"
  echo "{$case}_drift_mv = $&drift_mv"

  * 20 kHz component of the output over one period
  let period = (time gt 549.75u) * (time lt 599.75u)
  let phase = 2 * pi * 20e3 * (time - 500u)
  let vout = v(outp) - v(outn)
  let in_phase = 2 * mean(vout * sin(phase) * period) / mean(period)
  let quadrature = 2 * mean(vout * cos(phase) * period) / mean(period)
  let amplitude = sqrt(in_phase * in_phase + quadrature * quadrature)
  if amplitude lt 1e-6
    echo "ibias: $case output carries no 20 kHz component, no gain figure"
  else
    let gain_db = db(amplitude / 0.2)
    echo "{$case}_gain_db = $&gain_db"
  end
end
.endc

.end
