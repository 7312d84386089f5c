stability: loop gain of every op-amp, differential and common mode
* ==============================================================================
* stability.sp               Tian loop gain at each op-amp in the filter
* ==============================================================================

.include fixture.inc
.param probed=1

vinp    srcp   0      dc {vicm}
vinn    srcn   0      dc {vicm}

.control
.include trim.inc

op
.include guard.inc

* Each probe pair is driven twice, voltage then current, with every other
* probe at zero. The voltage source sits with its + side on the network, so
* the op-amp side is vx and the network side vx + 1. At 1 kHz the loop phase
* already sits near -180 deg (two integrators in the differential loops, an
* inner positive loop through the network in the common-mode ones), so the
* unwrapped phase can start on either side and the margin is wrapped into
* (-180, 180].
foreach index 1 2
  if $index = 1
    set amp_p = xdut.v1p_amp
    set amp_n = xdut.v1n_amp
  else
    set amp_p = xdut.outp_amp
    set amp_n = xdut.outn_amp
  end

  * differential loop, both halves in opposite phase
  alter v.xdut.vdm{$index}p acmag = 1
  alter v.xdut.vdm{$index}n acmag = 1
  alter v.xdut.vdm{$index}n acphase = 180
  ac dec 20 1 1g
  let vx = (v($amp_p) - v($amp_n)) / 2
  let loop_v = -vx / (vx + 1)
  set voltage_run = $curplot
  alter v.xdut.vdm{$index}p acmag = 0
  alter v.xdut.vdm{$index}n acmag = 0

  alter i.xdut.idm{$index}p acmag = 1
  alter i.xdut.idm{$index}n acmag = 1
  alter i.xdut.idm{$index}n acphase = 180
  ac dec 20 1 1g
  let ix = (i(v.xdut.vdm{$index}p) - i(v.xdut.vdm{$index}n)) / 2
  let loop_i = (1 + ix) / (-ix)
  alter i.xdut.idm{$index}p acmag = 0
  alter i.xdut.idm{$index}n acmag = 0

  let loop_v = {$voltage_run}.loop_v
  let loop = (loop_v * loop_i - 1) / (loop_v + loop_i + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf_dm{$index} when loop_db = 0 fall = 1
  meas ac phase_dm{$index} find loop_deg at = ugf_dm{$index}
  let pm = 180 + phase_dm{$index}
  let pm = pm - 360 * floor((pm + 180) / 360)
  let ugf = 1e-6 * ugf_dm{$index}
  echo "pm_dm{$index}_deg = $&pm"
  echo "ugf_dm{$index}_mhz = $&ugf"

  * common-mode loop, from the sensed common mode into the CMFB input
  alter v.xdut.vcm{$index} acmag = 1
  ac dec 20 1 1g
  let vx = v(xdut.cm{$index}_sense)
  let loop_v = -vx / (vx + 1)
  set voltage_run = $curplot
  alter v.xdut.vcm{$index} acmag = 0

  alter i.xdut.icm{$index} acmag = 1
  ac dec 20 1 1g
  let ix = i(v.xdut.vcm{$index})
  let loop_i = (1 + ix) / (-ix)
  alter i.xdut.icm{$index} acmag = 0

  let loop_v = {$voltage_run}.loop_v
  let loop = (loop_v * loop_i - 1) / (loop_v + loop_i + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let cm_re = real(loop)
  let cm_im = imag(loop)
  wrdata cmloop{$index}.dat cm_re cm_im
  meas ac ugf_cm{$index} when loop_db = 0 fall = 1
  meas ac phase_cm{$index} find loop_deg at = ugf_cm{$index}
  let pm = 180 + phase_cm{$index}
  let pm = pm - 360 * floor((pm + 180) / 360)
  let ugf = 1e-6 * ugf_cm{$index}
  echo "pm_cm{$index}_deg = $&pm"
  echo "ugf_cm{$index}_mhz = $&ugf"
end
.endc

.end
