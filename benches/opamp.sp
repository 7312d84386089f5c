opamp block testbench
* ==============================================================================
* opamp.sp                   Op-amp and bias block testbench
* ==============================================================================
* Op-amp A (on ib1) is loaded exactly as op-amp 1 in the filter: the filter's
* resistor network, its trimcap pair at the code that the shared search picks,
* and no sampling capacitor. Ideal sources stand for op-amp 2's outputs and
* for integrator 2's virtual ground. Op-amp B (on ib2) is a unity follower
* with the second op-amp's load; it gives the open-loop gain, the noise and
* the start from the dead state. Only nets and pin currents are probed, since
* the drawn op-amp is extracted with its devices renumbered.

* The filter of the fixture only serves the trim search.
.include fixture.inc

vinp     srcp   0      dc {vicm}
vinn     srcn   0      dc {vicm}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda     vdda   0      dc {vdd}
vddb     vddb   0      dc {vdd}
vddx     vddx   0      dc {vdd}
vgnd     vgnd   0      dc {vicm}
vcmb     vcmb   0      dc {vicm}

* operating-point starts of A and B, as op-amps 1 and 2 of the filter
.if (order == 2)
.include aaf_opamp_nodesets.inc
.endif
.if (order == 4)
.include aaf4_opamp_nodesets.inc
.endif

* aaf4 biases its op-amps its own way, so at order 4 A and B are held at the
* ib level of the filter's first op-amp, set after the trim search, and start
* from the level that the node sets give for it. aaf's bias block stays out:
* with its outputs held, it took every operating point into gmin stepping.
.if (order == 2)
ibs      vddx   bref   dc {ibias}
xbias    bref ib1 ib2 trim0 trim1 trim2 vddx 0        bias
.endif
.if (order == 4)
vib1     ib1    0      dc {ib_start}
vib2     ib2    0      dc {ib_start}
.endif

* ------------------------------------------------------------------------------
* Op-amp A in the first integrator
* ------------------------------------------------------------------------------
xa       san sap oap oan acm cma cmai ib1 vdda 0      opamp

vainp    asrcp  0      dc {vicm} ac 0
vainn    asrcn  0      dc {vicm} ac 0
rasp     asrcp  ainp   {rsrc}
rasn     asrcn  ainn   {rsrc}
xanet    ainp ainn acm sap san lap lan vgnd vgnd vgnd vgnd 0   aafnet
xacp     sap lap trim0 trim1 trim2 vdda 0              trimcap
xacn     san lan trim0 trim1 trim2 vdda 0              trimcap

* wiring as estimated in the top
xwap     sap    0      cparasitic c=10f
xwan     san    0      cparasitic c=10f
xwlp     lap    0      cparasitic c=40f
xwln     lan    0      cparasitic c=40f
xwcm     acm    0      cparasitic c=30f

* Tian probes, differential at the outputs and common mode at cms to cmi
vtp      lap    oap    dc 0 ac 0
vtn      lan    oan    dc 0 ac 0
itp      0      lap    dc 0 ac 0
itn      0      lan    dc 0 ac 0
vtc      cmai   cma    dc 0 ac 0
itc      0      cmai   dc 0 ac 0

* ------------------------------------------------------------------------------
* Op-amp B as a unity follower
* ------------------------------------------------------------------------------
xb       bip bop bop bon vcmb cmb cmb ib2 vddb 0       opamp
vns      bip    bon    dc 0 ac 1
cloadbp  bop    0      {cload}
cloadbn  bon    0      {cload}
cwirebp  bop    0      60f
cwirebn  bon    0      60f
xrlbp    bop    vgnd   0   rppd w=1u l=192u
xrlbn    bon    vgnd   0   rppd w=1u l=192u


.control
set num_threads=1
.include trim.inc

* op-amp bias as in aaf4
if order eq 4
  op
  let level = v(xdut.ib1)
  set iblevel = "$&level"
  alter vib1 dc = $iblevel
  alter vib2 dc = $iblevel
  echo "ib_level_v = $iblevel"
end

* ------------------------------------------------------------------------------
* Input noise of op-amp B
* ------------------------------------------------------------------------------
* Noise runs before any save list, because .noise keeps nothing under one.
noise v(bop, bon) vns dec 10 1e2 1e6
setplot previous
let density = inoise_spectrum * 1e9
let vn1k = density[10]
let vn100k = density[30]
echo "vn1k_nv = $&vn1k"
echo "vn_nv = $&vn100k"

* flicker corner, where the density is sqrt 2 above its 100 kHz value
let level = sqrt(2) * vn100k
let index = 0
while density[index] gt level
  let index = index + 1
  if index ge 30
    echo "flicker corner above 100 kHz, no figure"
    quit
  end
end
if index eq 0
  echo "flicker corner below 100 Hz, no figure"
  quit
end
let above = index - 1
let share = ln(density[above] / level) / ln(density[above] / density[index])
let fcorner_khz = frequency[above] * (frequency[index] / frequency[above]) ^ share / 1e3
echo "fcorner_khz = $&fcorner_khz"

save v(oap) v(oan) v(lap) v(lan) v(cma) v(cmai) v(bop) v(bon) v(bip) v(cmb) v(vcmb)
+ i(vtp) i(vtn) i(vtc) i(vdda) i(vddb) i(vddx) v(vdda)

* ------------------------------------------------------------------------------
* Operating point from a short transient
* ------------------------------------------------------------------------------
tran 10n 2u
let last = length(time) - 1
let supply = v(vdda)[last]
set supply = "$&supply"
let cm_a = (v(oap)[last] + v(oan)[last]) / 2
let cm_b = (v(bop)[last] + v(bon)[last]) / 2

* A dead op-amp ends the run here, so its rows have no figure to pass.
let cm_error = max(abs(cm_a - v(vcmb)[last]), abs(cm_b - v(vcmb)[last]))
if cm_error gt 0.05
  echo "guard failed: output common modes $&cm_a V and $&cm_b V, no figure"
  quit
end
let ibias_total = -i(vddx)[last] * 1e6
let iopamp = -i(vdda)[last] * 1e6
let itotal = -(i(vdda)[last] + i(vddb)[last] + i(vddx)[last]) * 1e6
echo "cm_a_v = $&cm_a"
echo "cm_b_v = $&cm_b"
echo "i_bias_ua = $&ibias_total"
echo "i_opamp_ua = $&iopamp"
echo "i_total_ua = $&itotal"

* ------------------------------------------------------------------------------
* Open-loop gain of op-amp B with the second op-amp's load
* ------------------------------------------------------------------------------
* The loop gain of the second integrator at 20 kHz follows from its feedback
* factor there, 2 pi 20 kHz 100 kohm 9 pF over its modulus (-19.0 dB).
ac dec 20 10 1g
let adb = db((v(bop) - v(bon)) / (v(bip) - v(bop)))
meas ac a20k find adb at=20e3
meas ac a0 find adb at=10
meas ac fopen when adb=0 fall=1
let aopen = mag((v(bop) - v(bon)) / (v(bip) - v(bop)))
wrdata opamp_open.dat aopen
let wrc = 2 * pi * 20e3 * 100e3 * 9e-12
let lg20k = a20k + db(wrc / sqrt(1 + wrc * wrc))
let gbwopen = fopen / 1e6
echo "a20k_db = $&a20k"
echo "a0_db = $&a0"
echo "lg20k_db = $&lg20k"
echo "gbw_open_mhz = $&gbwopen"
alter vns acmag = 0

* model bench: its figures end here

* ------------------------------------------------------------------------------
* Differential loop gain by Tian's method
* ------------------------------------------------------------------------------
alter vtp acmag = 1
alter vtn acmag = 1
alter @vtn[acphase] = 180
ac dec 20 10 1g
let vdm = (v(lap) - v(lan)) / 2
let idm = (i(vtp) - i(vtn)) / 2
set dmplot = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter @itn[acphase] = 180
ac dec 20 10 1g
let vdm = (v(lap) - v(lan)) / 2
let idm = (i(vtp) - i(vtn)) / 2
let tdm = -1 / (1 - 1 / (2 * ({$dmplot}.idm * vdm - {$dmplot}.vdm * idm) + {$dmplot}.vdm + idm))
let tdmdb = db(tdm)
meas ac t20k find tdmdb at=20e3
echo "lg20k_int1_db = $&t20k"
let dm_re = real(tdm)
let dm_im = imag(tdm)
wrdata opamp_dmloop.dat dm_re dm_im

* ------------------------------------------------------------------------------
* Common-mode loop gain by Tian's method
* ------------------------------------------------------------------------------
alter itp acmag = 0
alter itn acmag = 0
alter vtc acmag = 1
ac dec 20 10 1g
let vcmv = v(cmai)
let icmv = i(vtc)
set cmplot = $curplot
alter vtc acmag = 0
alter itc acmag = 1
ac dec 20 10 1g
let vcmv = v(cmai)
let icmv = i(vtc)
let tcm = -1 / (1 - 1 / (2 * ({$cmplot}.icmv * vcmv - {$cmplot}.vcmv * icmv) + {$cmplot}.vcmv + icmv))
let tcmdb = db(tcm)
meas ac tcm0 find tcmdb at=10
echo "lg_cm_dc_db = $&tcm0"
let cm_re = real(tcm)
let cm_im = imag(tcm)
wrdata opamp_cmloop.dat cm_re cm_im
alter itc acmag = 0

* ------------------------------------------------------------------------------
* Start from the dead state
* ------------------------------------------------------------------------------
* Every node starts at 0 V and the supplies ramp in 10 us while the inputs
* sit at the common mode. The virtual ground is dropped to 0 V so that no
* load resistor lifts the outputs.
alter vgnd dc = 0
alter @vdda[pwl] = [ 0 0 10u $supply ]
alter @vddb[pwl] = [ 0 0 10u $supply ]
alter @vddx[pwl] = [ 0 0 10u $supply ]
if order eq 4
  alter @vib1[pwl] = [ 0 0 10u $iblevel ]
  alter @vib2[pwl] = [ 0 0 10u $iblevel ]
end
tran 100n 40u uic
let cmerr = abs((v(bop) + v(bon)) / 2 - v(vcmb))
let last = length(time) - 1
meas tran tcross when cmerr=5m cross=last
let settle = tcross * 1e6 - 10
if settle < 0
  let settle = 0
end
let deadcm = (v(bop)[last] + v(bon)[last]) / 2
echo "dead_cm_v = $&deadcm"
echo "dead_settle_us = $&settle"
.endc

.end
