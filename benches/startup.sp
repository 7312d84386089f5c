startup: settling from all nodes at 0 V
* ==============================================================================
* startup.sp                 Start-up with the input present and stepped late
* ==============================================================================

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

vinp    srcp   0      dc {vicm} pwl(0 {vicm} 1 {vicm})
vinn    srcn   0      dc {vicm} pwl(0 {vicm} 1 {vicm})

.control
.include trim.inc
let vinput = @vinp[dc]
set vinput = "$&vinput"
set settle_worst = 0

* 10 us supply ramp from 0 V
alter @vsup[pwl] = [ 0 0 10u $vcorner ]

* Input present during the ramp, then held at 0 V and stepped at 15 us.
* Each run ends 30 us after its event, so a start that took longer than that
* leaves the output off at the end and the bench prints no figure.
foreach late 0 1
  if $late
    alter @vinp[pwl] = [ 0 0 15u 0 15.1u $vinput ]
    alter @vinn[pwl] = [ 0 0 15u 0 15.1u $vinput ]
    set settle_from = 15.1e-6
    tran 100n 45.1u uic
  else
    set settle_from = 10e-6
    tran 100n 40u uic
  end
  .include guard.inc

  * worse of the common-mode and differential errors
  let error_cm = abs((v(outp) + v(outn)) / 2 - $vinput)
  let error_dm = abs(v(outp) - v(outn))
  let error = 0.5 * (error_cm + error_dm + abs(error_cm - error_dm))
  let error_end = error[length(error) - 1]
  if error_end ge 5e-3
    let error_mv = 1e3 * error_end
    echo "startup: output still $&error_mv mV off at the end of the run, no figure"
    quit
  end
  meas tran settle_at when error = 5e-3 cross = last
  let settle = settle_at - $settle_from
  if settle gt $settle_worst
    set settle_worst = "$&settle"
  end
end

let settle_us = 1e6 * $settle_worst
echo "settle_us = $&settle_us"
.endc

.end
