opamp block testbench
* ==============================================================================
* opamp.sp                   Op-amp and bias block testbench
* ==============================================================================
* Op-amp A (on ib1) sits in the first integrator: three 50 kohm inputs to
* each summing node (one of them the damping resistor from its own output),
* 9 pF back, 100 kohm to a virtual ground, and the 2 pF of the filter's
* outputs on top. Op-amp B (on ib2) is a unity follower with the second
* op-amp's load (2 pF and 50 kohm); it gives the open-loop gain, the noise
* and the start from the dead state.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda     vdda   0      dc {vdd}
vddb     vddb   0      dc {vdd}
vddx     vddx   0      dc {vdd}
ibs      vddx   ibias  dc {ibias}
vcm      vcm    0      dc {vicm}
vgnd     vgnd   0      dc {vicm}

xbias    ibias ib1 ib2 vddx 0                     bias

* ------------------------------------------------------------------------------
* Op-amp A in an integrator
* ------------------------------------------------------------------------------
xa       san sap oap oan vcm cma cmai ib1 vdda 0  opamp

vinp     inp    0      dc {vicm} ac 0
vinn     inn    0      dc {vicm} ac 0
xrip     inp    san    0   rppd w=1u l=192u
xrin     inn    sap    0   rppd w=1u l=192u
xrdp     lap    sap    0   rppd w=1u l=192u
xrdn     lan    san    0   rppd w=1u l=192u
xrgp     vgnd   sap    0   rppd w=1u l=192u
xrgn     vgnd   san    0   rppd w=1u l=192u
xcip     sap    lap        cap_cmim w=77.4u l=77.4u
xcin     san    lan        cap_cmim w=77.4u l=77.4u

cloadp   lap    0      {cload}
cloadn   lan    0      {cload}
cwirep   lap    0      60f
cwiren   lan    0      60f
xrlp     lap    vgnd   0   rppd w=1u l=384u
xrln     lan    vgnd   0   rppd w=1u l=384u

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
xb       bip bop bop bon vcm cmb cmb ib2 vddb 0   opamp
vns      bip    bon    dc 0 ac 1
cloadbp  bop    0      {cload}
cloadbn  bon    0      {cload}
cwirebp  bop    0      60f
cwirebn  bon    0      60f
xrlbp    bop    vgnd   0   rppd w=1u l=192u
xrlbn    bon    vgnd   0   rppd w=1u l=192u

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Input noise of op-amp B
* ------------------------------------------------------------------------------
* Noise runs first, before any save list, because .noise keeps nothing
* under one.
noise v(bop, bon) vns dec 1 1e3 1e5
setplot previous
let vn1k = inoise_spectrum[0] * 1e9
let vn100k = inoise_spectrum[2] * 1e9
echo "vn1k_nv = $&vn1k"
echo "vn_nv = $&vn100k"

* vectors for every analysis below
save v(oap) v(oan) v(san) v(sap) v(lap) v(lan) v(cma) v(cmai) v(bop) v(bon) v(bip) v(cmb)
+ i(vtp) i(vtn) i(vtc) i(vdda) i(vddb) i(vddx) v(vdda) v(vcm)
+ v(xa.o1p) v(xa.pload) v(xa.su) v(ib1)
+ @n.xa.xmt1.nsg13_lv_nmos[ids] @n.xa.xmt2.nsg13_lv_nmos[ids] @n.xa.xmt3.nsg13_lv_nmos[ids]
+ @n.xa.xmt4.nsg13_lv_nmos[ids] @n.xa.xm2p.nsg13_lv_pmos[ids]
+ @n.xa.xmct1.nsg13_lv_nmos[ids] @n.xa.xmct2.nsg13_lv_nmos[ids] @n.xa.xmsu.nsg13_lv_pmos[ids]
+ @n.xa.xmsp.nsg13_lv_nmos[ids] @n.xa.xmsn.nsg13_lv_nmos[ids]
+ @n.xa.xmt1.nsg13_lv_nmos[vds] @n.xa.xmt1.nsg13_lv_nmos[vdss]
+ @n.xa.xmip1.nsg13_lv_nmos[gm] @n.xa.xmip1.nsg13_lv_nmos[ids]
+ @n.xa.xmip1.nsg13_lv_nmos[vgs] @n.xa.xmip1.nsg13_lv_nmos[vth]
+ @n.xa.xmrefc.nsg13_lv_nmos[ids] @n.xb.xmrefc.nsg13_lv_nmos[ids]

* ------------------------------------------------------------------------------
* Operating point from a short transient
* ------------------------------------------------------------------------------
tran 10n 2u
let last = length(time) - 1
let supply = v(vdda)[last]
set supply = "$&supply"
let vos = (v(oap)[last] - v(oan)[last]) / 3 * 1e3
let cm_a = (v(oap)[last] + v(oan)[last]) / 2
let cm_b = (v(bop)[last] + v(bon)[last]) / 2
let itail = (@n.xa.xmt1.nsg13_lv_nmos[ids][last] + @n.xa.xmt2.nsg13_lv_nmos[ids][last]
+ + @n.xa.xmt3.nsg13_lv_nmos[ids][last] + @n.xa.xmt4.nsg13_lv_nmos[ids][last]) * 1e6
let iout = abs(@n.xa.xm2p.nsg13_lv_pmos[ids][last]) * 1e6
let icmfb = (@n.xa.xmct1.nsg13_lv_nmos[ids][last] + @n.xa.xmct2.nsg13_lv_nmos[ids][last]) * 1e6
let isu = (abs(@n.xa.xmsu.nsg13_lv_pmos[ids][last]) + @n.xa.xmsp.nsg13_lv_nmos[ids][last]
+ + @n.xa.xmsn.nsg13_lv_nmos[ids][last]) * 1e6
let ibias_total = -i(vddx)[last] * 1e6
let iopamp = -i(vdda)[last] * 1e6
let itotal = -(i(vdda)[last] + i(vddb)[last] + i(vddx)[last]) * 1e6
let tailvds = @n.xa.xmt1.nsg13_lv_nmos[vds][last]
let tailvdss = @n.xa.xmt1.nsg13_lv_nmos[vdss][last]
let pairgmid = @n.xa.xmip1.nsg13_lv_nmos[gm][last] / @n.xa.xmip1.nsg13_lv_nmos[ids][last]
let pairvgs = @n.xa.xmip1.nsg13_lv_nmos[vgs][last]
let pairvth = @n.xa.xmip1.nsg13_lv_nmos[vth][last]
let iib1 = @n.xa.xmrefc.nsg13_lv_nmos[ids][last] * 1e6
let iib2 = @n.xb.xmrefc.nsg13_lv_nmos[ids][last] * 1e6
echo "vos_mv = $&vos"
echo "cm_a_v = $&cm_a"
echo "cm_b_v = $&cm_b"
echo "i_tail_ua = $&itail"
echo "i_out_ua = $&iout"
echo "i_cmfb_ua = $&icmfb"
echo "i_startup_ua = $&isu"
echo "i_bias_ua = $&ibias_total"
echo "i_opamp_ua = $&iopamp"
echo "i_total_ua = $&itotal"
echo "tail_vds_v = $&tailvds"
echo "tail_vdsat_v = $&tailvdss"
echo "pair_gm_id = $&pairgmid"
echo "pair_vgs_v = $&pairvgs"
echo "pair_vth_v = $&pairvth"
echo "i_ib1_ua = $&iib1"
echo "i_ib2_ua = $&iib2"
let vo1 = v(xa.o1p)[last]
let vpload = v(xa.pload)[last]
let vsu = v(xa.su)[last]
let vib1 = v(ib1)[last]
echo "o1_v = $&vo1"
echo "pload_v = $&vpload"
echo "su_v = $&vsu"
echo "ib1_v = $&vib1"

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
let wrc = 2 * pi * 20e3 * 100e3 * 9e-12
let lg20k = a20k + db(wrc / sqrt(1 + wrc * wrc))
let gbwopen = fopen / 1e6
echo "a20k_db = $&a20k"
echo "a0_db = $&a0"
echo "lg20k_db = $&lg20k"
echo "gbw_open_mhz = $&gbwopen"
alter vns acmag = 0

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
let tdmph = 180 / pi * cph(tdm)
let tdmph = tdmph - 360 * floor((tdmph[0] + 180) / 360)
meas ac fdm when tdmdb=0 fall=last
meas ac phdm find tdmph at=fdm
meas ac t20k find tdmdb at=20e3
let gbw = fdm / 1e6
let pmdm = 180 + phdm
echo "gbw_mhz = $&gbw"
echo "pm_deg = $&pmdm"
echo "lg20k_int1_db = $&t20k"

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
let tcmph = 180 / pi * cph(tcm)
let tcmph = tcmph - 360 * floor((tcmph[0] + 180) / 360)
meas ac fcm when tcmdb=0 fall=last
meas ac phcm find tcmph at=fcm
meas ac tcm0 find tcmdb at=10
let ugfcm = fcm / 1e6
let pmcm = 180 + phcm
echo "ugf_cm_mhz = $&ugfcm"
echo "pm_cm_deg = $&pmcm"
echo "lg_cm_dc_db = $&tcm0"
alter itc acmag = 0

* ------------------------------------------------------------------------------
* Start from the dead state
* ------------------------------------------------------------------------------
* Every node starts at 0 V and the supplies ramp in 10 us while vcm sits at
* the input common mode. The virtual ground is dropped to 0 V so that no
* load resistor lifts the outputs.
alter vgnd dc = 0
alter @vdda[pwl] = [ 0 0 10u $supply ]
alter @vddb[pwl] = [ 0 0 10u $supply ]
alter @vddx[pwl] = [ 0 0 10u $supply ]
tran 20n 60u uic
let cmerr = abs((v(bop) + v(bon)) / 2 - v(vcm))
let last = length(time) - 1
meas tran tcross when cmerr=5m cross=last
let settle = tcross * 1e6 - 10
if settle < 0
  let settle = 0
end
let deadcm = (v(bop)[last] + v(bon)[last]) / 2
let deadcma = (v(oap)[last] + v(oan)[last]) / 2
echo "dead_cm_v = $&deadcm"
echo "dead_cm_a_v = $&deadcma"
echo "dead_settle_us = $&settle"
.endc

.end
