stability: loop gain of every op-amp, differential and common mode
* ==============================================================================
* stability.sp               Tian loop gain at each op-amp in the filter
* ==============================================================================

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

* The filter of the configuration with its loop-gain probes, in place of the
* plain one of the fixture. ngspice expands both branches too, but only this
* bench pays for them.
.include aaf_probed.spice
.include aaf4_probed.spice
.param probed=1
.if (order == 2)
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf_probed
.endif
.if (order == 4)
xdut    inp inn outp outn ibias trim0 trim1 trim2 vdd 0    aaf4_probed
* the op-amp side of each probe, beside the network nets of the node sets
.nodeset v(xdut.v1p_amp)={vicm} v(xdut.v1n_amp)={vicm} v(xdut.v2p_amp)={vicm} v(xdut.v2n_amp)={vicm}
.nodeset v(xdut.v3p_amp)={vicm} v(xdut.v3n_amp)={vicm} v(xdut.outp_amp)={vicm} v(xdut.outn_amp)={vicm}
.endif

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
* unwrapped phase can start on either side. The loop gains go to data files,
* and aafmeas.post reads every margin from them by one rule.
* The filter has one op-amp for each order; the last drives the pins.
if order eq 4
  set loops = ( 1 2 3 4 )
else
  set loops = ( 1 2 )
end
foreach index $loops
  let last = $index eq order
  if last
    set amp_p = xdut.outp_amp
    set amp_n = xdut.outn_amp
  else
    set amp_p = xdut.v{$index}p_amp
    set amp_n = xdut.v{$index}n_amp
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
  let dm_re = real(loop)
  let dm_im = imag(loop)
  wrdata dmloop{$index}.dat dm_re dm_im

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
  let cm_re = real(loop)
  let cm_im = imag(loop)
  wrdata cmloop{$index}.dat cm_re cm_im
end
.endc

.end
