trimcap block bench: capacitance steps over the trim codes
* ==============================================================================
* trimcap_block.sp           Trim capacitor step bench
* ==============================================================================
* Plate a is held at {vicm} as by the op-amp's virtual ground, and plate b is
* driven. The unit is the mean step (C7 - C0) / 7, and the figure is the
* largest departure of one step from it. A falling step departs by more than
* one unit, so it fails the same limit.

vdd     vdd   0     dc {vdd}
vss     ss    0     dc 0
va      a     0     dc {vicm}
vb      b     0     dc {vicm}  ac 1
vt0     t0    0     dc 0
vt1     t1    0     dc 0
vt2     t2    0     dc 0

xdut    a b t0 t1 t2 vdd ss  trimcap

.control
set num_threads=1

* supply level for the trim pins
op
set vhigh = "$&v(vdd)"

* capacitance at every code, the first and the extreme steps
set smax = -1e30
set smin = 1e30
foreach code 0 1 2 3 4 5 6 7
  let level0 = $vhigh * ($code % 2)
  let level1 = $vhigh * (floor($code / 2) % 2)
  let level2 = $vhigh * (floor($code / 4) % 2)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  ac lin 1 250k 250k
  let cpf = imag(i(va))/(2*pi*250e3)*1e12
  echo "c{$code}_pf = $&cpf"
  if $code = 0
    set cfirst = "$&cpf"
  else
    let step = cpf - $cprev
    if step > $smax
      set smax = "$&step"
    end
    if step < $smin
      set smin = "$&step"
    end
  end
  set cprev = "$&cpf"
end

* steps against the mean step
let cu = ($cprev - $cfirst) / 7
let error = ($smax - cu) / cu * 100
let below = (cu - $smin) / cu * 100
if below > error
  let error = below
end
let cu_ff = cu * 1000
echo "cu_ff = $&cu_ff"

* A mean step that is not positive has no unit to compare with, and the
* codes do not rise, so the figure is set beyond any limit.
if cu > 0
  echo "step_error_pct = $&error"
else
  echo "step_error_pct = 1000"
end
.endc

.end
