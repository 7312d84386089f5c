trimstep: trim code stepped while the filter runs
* ==============================================================================
* usage_trimstep.sp          Trim code stepped under a running filter
* ==============================================================================
* Filter xdut of the fixture steps its code. A second filter, held at the
* final code throughout, gives the response that the stepped one must reach,
* so the deviation is read against it for a DC and a sine input alike.

.include fixture.inc

* DC level from vinp and vinn, tone from vtonep and vtonen
vinp    srcp   tonep  dc {vicm}
vtonep  tonep  0      dc 0      sin(0  0.2 20k)
vinn    srcn   tonen  dc {vicm}
vtonen  tonen  0      dc 0      sin(0 -0.2 20k)

* ------------------------------------------------------------------------------
* Reference filter at the final code
* ------------------------------------------------------------------------------
vsupr   vddr   0      {vdd}
irefr   vddr   ibiasr {ibias}
vrtrim0 rtrim0 0      0
vrtrim1 rtrim1 0      0
vrtrim2 rtrim2 0      0
xref    inpr innr outpr outnr ibiasr rtrim0 rtrim1 rtrim2 vddr 0    aaf
rsrcpr  srcp   inpr   {rsrc}
rsrcnr  srcn   innr   {rsrc}
cloadpr outpr  0      {cload}
cloadnr outnr  0      {cload}

.control
let supply = @vsup[dc]
set vcorner = "$&supply"
let level = @vinp[dc]
set vicm_level = "$&level"
let high = level + 0.2
let low = level - 0.2

* 0.4 V differential, the peak of the THD row's 0.8 Vppd, held or as a 20 kHz
* sine. The step falls at 12.5 us, on the sine's crest, and 20 us follow it.
foreach tone 0 1
  if $tone
    set input = sine
    alter vinp dc = $vicm_level
    alter vinn dc = $vicm_level
    alter @vtonep[sin] = [ 0 0.2 20k ]
    alter @vtonen[sin] = [ 0 -0.2 20k ]
  else
    set input = dc
    alter vinp dc = $&high
    alter vinn dc = $&low
    alter @vtonep[sin] = [ 0 0 20k ]
    alter @vtonen[sin] = [ 0 0 20k ]
  end

  * from code and to code, one digit each
  foreach step 34 43 07 70
    let from = floor($step / 10)
    let to = $step % 10
    let level = $vcorner * (from % 2)
    set before0 = "$&level"
    let level = $vcorner * (floor(from / 2) % 2)
    set before1 = "$&level"
    let level = $vcorner * (floor(from / 4) % 2)
    set before2 = "$&level"
    let level = $vcorner * (to % 2)
    set after0 = "$&level"
    let level = $vcorner * (floor(to / 2) % 2)
    set after1 = "$&level"
    let level = $vcorner * (floor(to / 4) % 2)
    set after2 = "$&level"

    * The operating point takes a source's DC value, not its PWL value at 0,
    * so both are set to the starting code.
    alter vtrim0 dc = $before0
    alter vtrim1 dc = $before1
    alter vtrim2 dc = $before2
    alter @vtrim0[pwl] = [ 0 $before0 12.5u $before0 12.51u $after0 ]
    alter @vtrim1[pwl] = [ 0 $before1 12.5u $before1 12.51u $after1 ]
    alter @vtrim2[pwl] = [ 0 $before2 12.5u $before2 12.51u $after2 ]
    alter vrtrim0 dc = $after0
    alter vrtrim1 dc = $after1
    alter vrtrim2 dc = $after2

    tran 20n 32.5u
    .include guard.inc

    * peak deviation after the step, and its last excursion beyond 1 mV
    let deviation = abs(v(outp) - v(outn) - v(outpr) + v(outnr))
    let stepped = time ge 12.5u
    let glitch_mv = 1e3 * vecmax(deviation * stepped)
    echo "{$input}_{$step}_glitch_mv = $&glitch_mv"
    let ending = deviation[length(deviation) - 1]
    if ending ge 1e-3
      let ending_mv = 1e3 * ending
      echo "trimstep: $input $step still $&ending_mv mV off at the end of the run, no settling figure"
    else
      let outside = (deviation gt 1e-3) * stepped
      let settle_us = 1e6 * (vecmax(time * outside) - 12.5u)
      if settle_us lt 0
        let settle_us = 0
      end
      echo "{$input}_{$step}_settle_us = $&settle_us"
    end
  end
end
.endc

.end
