* ==============================================================================
* trim.inc                   Cutoff trim search at 27 C and 1.2 V
* ==============================================================================

* keep the corner and the deck's own AC drive
set tcorner = $temp
let supply = @vsup[dc]
set vcorner = "$&supply"
let drive = @vinp[acmag]
set acmag_p = "$&drive"
let drive = @vinp[acphase]
set acphase_p = "$&drive"
let drive = @vinn[acmag]
set acmag_n = "$&drive"
let drive = @vinn[acphase]
set acphase_n = "$&drive"

* 1 V differential drive at 27 C and 1.2 V
alter vsup dc = 1.2
option temp = 27
alter vinp acmag = 0.5
alter vinp acphase = 0
alter vinn acmag = 0.5
alter vinn acphase = 180

* Sources are altered in place rather than by alterparam and reset, because
* every reset reloads the kit's models and costs more than the search itself.
* The cutoff falls as the code rises, as 1 / (14 + code), so the search reads
* the centre code, jumps to the code that this predicts and steps from there
* towards 250 kHz until the -3 dB point has crossed it. That takes two or three
* codes instead of eight. A code without a cutoff turns the search into a scan
* of every code. Twenty points a decade from 30 kHz, where a Butterworth
* response is 0.001 dB down, are enough to pick the nearest code.
set bestcode = -1
set besterror = 1e9
set code = 3
set direction = 0
set scan = 0
set jumped = 0
while $code ge 0
  let level0 = 1.2 * ($code % 2)
  let level1 = 1.2 * (floor($code / 2) % 2)
  let level2 = 1.2 * (floor($code / 4) % 2)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  ac dec 20 30k 1meg

  let hdb = db(v(outp) - v(outn))
  let hrel = hdb - hdb[0]
  let fc_search = 0
  meas ac fc_search when hrel = -3 fall = 1
  let error = abs(fc_search - 250e3)
  if fc_search gt 0
    if error lt $besterror
      set bestcode = $code
      set besterror = "$&error"
    end
  end

  * next code
  let next = -1
  if $scan eq 1
    if $code lt 7
      let next = $code + 1
    end
  else
    if fc_search eq 0
      set scan = 1
      let next = 0
    else
      if $jumped eq 0
        set jumped = 1
        let guess = floor(17 * fc_search / 250e3 - 13.5)
        if guess lt 0
          let guess = 0
        end
        if guess gt 7
          let guess = 7
        end
        if guess ne $code
          let next = guess
        end
      end
    end
    if next lt 0
      if $direction eq 0
        set direction = 1
        if fc_search lt 250e3
          set direction = -1
        end
      end
      let next = $code + $direction
      if $direction gt 0
        if fc_search lt 250e3
          let next = -1
        end
      else
        if fc_search gt 250e3
          let next = -1
        end
      end
      if next gt 7
        let next = -1
      end
    end
  end
  set code = "$&next"
end

* A filter with no cutoff at any code is broken, so the run ends without figures.
if $bestcode lt 0
  echo "trim search found no -3 dB point at any code, no figure"
  quit
end

* back to the corner with the chosen code
let level0 = $vcorner * ($bestcode % 2)
let level1 = $vcorner * (floor($bestcode / 2) % 2)
let level2 = $vcorner * (floor($bestcode / 4) % 2)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vsup dc = $vcorner
option temp = $tcorner
alter vinp acmag = $acmag_p
alter vinp acphase = $acphase_p
alter vinn acmag = $acmag_n
alter vinn acphase = $acphase_n
echo "code = $bestcode"
