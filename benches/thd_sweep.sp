thd_sweep: distortion against output amplitude at one tone
* ==============================================================================
* thd_sweep.sp               THD against output amplitude at one tone
* ==============================================================================
* The tone is set for each run by --at fin=HZ. The output amplitudes run from
* 0.2 to 1.2 Vppd, each from a fresh operating point.

.include fixture.inc

.param fin=20k

* 1 V differential AC drive, so the AC run reads the gain at the tone
vinp    srcp   0      dc {vicm} ac 0.5     sin({vicm}  0.1 {fin})
vinn    srcn   0      dc {vicm} ac 0.5 180 sin({vicm} -0.1 {fin})

.control
.include trim.inc

* tone and gain, kept as variables because every analysis opens a new plot
let tone = @vinp[sin]
let value = tone[0]
set vicm_level = "$&value"
let value = tone[2]
set fin = "$&value"
ac lin 1 $fin $fin
let gain = mag(v(outp) - v(outn))
set gain = "$&gain"
let gain_db = db(gain)
echo "gain_db = $&gain_db"

* record length
* Settling runs whole periods for at least 20 us, about 20 time constants of
* the filter's poles. One period at 100 kHz (10 us) left a trace of the
* turn-on transient in the 0.2 Vppd figure.
let settle = ceil(20u * $fin)
let period = 1 / $fin
let step = period / 256
let start = settle * period
let stop = start + 2 * period
set step = "$&step"
set start = "$&start"
set stop = "$&stop"
echo "settle_periods = $&settle"

* amplitude sweep
foreach level 200 400 600 800 1000 1200
  let amplitude = $level / 4000 / $gain
  let negative = -amplitude
  alter @vinp[sin] = [ $vicm_level $&amplitude $fin ]
  alter @vinn[sin] = [ $vicm_level $&negative $fin ]
  tran $step $stop $start $step
  .include guard.inc

  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  wrdata thd_sweep_{$level}.dat vout
end
.endc

.end
