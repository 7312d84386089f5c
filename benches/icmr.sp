icmr: input common-mode range of the filter
* ==============================================================================
* icmr.sp                    Input common-mode ramps with a passband tone
* ==============================================================================
* The input common mode holds for 20 us and then ramps at 1 mV/us, up to the
* supply and, in a second run, down to ground, under a 100 mVpp differential
* tone at 100 kHz. Each run starts again from the operating point at vicm.

.include fixture.inc

vramp   ramp   0      dc {vicm} pwl(0 {vicm} 20u {vicm} 620u {vicm + 0.6})
vinp    srcp   ramp   dc 0 sin(0  0.05 100k)
vinn    srcn   ramp   dc 0 sin(0 -0.05 100k)

.control
.include trim.inc

op
.include guard.inc

save v(srcp) v(srcn) v(outp) v(outn) v(ramp)
let level = @vramp[dc]
set cm_start = "$&level"
let ramp_end = 20u + ($vcorner - $cm_start) / 1e3
set up_end = "$&ramp_end"
let ramp_end = 20u + $cm_start / 1e3
set down_end = "$&ramp_end"

* ramps run from the corner's operating point, the down ramp after a fresh one
alter @vramp[pwl] = [ 0 $cm_start 20u $cm_start $up_end $vcorner ]
tran 50n $up_end
linearize v(ramp) v(outp) v(outn) v(srcp) v(srcn)
let cm_out = (v(outp) + v(outn)) / 2
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata icmr_up.dat v(ramp) cm_out vin vout

alter @vramp[pwl] = [ 0 $cm_start 20u $cm_start $down_end 0 ]
tran 50n $down_end
linearize v(ramp) v(outp) v(outn) v(srcp) v(srcn)
let cm_out = (v(outp) + v(outn)) / 2
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata icmr_down.dat v(ramp) cm_out vin vout
.endc

.end
