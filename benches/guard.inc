* ==============================================================================
* guard.inc                  Operating point check before any figure
* ==============================================================================

* last point of the current plot, or the operating point
let guard_vp  = v(outp)
let guard_vn  = v(outn)
let guard_vsp = v(srcp)
let guard_vsn = v(srcn)
let guard_idd = -i(vsup)
if length(guard_vp) gt 1
  let guard_end = length(guard_vp) - 1
  let guard_vp  = guard_vp[guard_end]
  let guard_vn  = guard_vn[guard_end]
  let guard_vsp = guard_vsp[guard_end]
  let guard_vsn = guard_vsn[guard_end]
  let guard_idd = guard_idd[guard_end]
end
let guard_cm  = (guard_vp + guard_vn) / 2
let guard_icm = (guard_vsp + guard_vsn) / 2
let guard_cm_mv  = 1e3 * guard_cm
let guard_idd_ua = 1e6 * guard_idd

* 50 mV of the input common mode, 100 to 400 uA
let guard_ok = abs(guard_cm - guard_icm) lt 0.05
let guard_ok = guard_ok * (guard_idd gt 100e-6) * (guard_idd lt 400e-6)

* A dead filter ends the run here, so its row has no figure to pass.
if guard_ok lt 0.5
  echo "guard failed: output common mode $&guard_cm_mv mV, supply current $&guard_idd_ua uA, no figure"
  quit
end
