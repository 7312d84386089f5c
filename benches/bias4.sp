bias4: output currents into the op-amp reference loads
* ==============================================================================
* bias4.sp                   Four-output bias block output currents
* ==============================================================================

* supply and bias
vsup    vdd    0      {vdd}
iref    vdd    ibias  {ibias}

* trim pins at code 3
vtrim0  trim0  0      {vdd}
vtrim1  trim1  0      {vdd}
vtrim2  trim2  0      0

xdut    ibias ib1 ib2 ib3 ib4 trim0 trim1 trim2 vdd 0    bias4

* op-amp reference: 36 kohm over an 8/4 um diode
vsense1 ib1    load1  0
vsense2 ib2    load2  0
vsense3 ib3    load3  0
vsense4 ib4    load4  0
xrref1  load1  nref1  0      rppd w=0.5u l=69u
xmref1  nref1  nref1  0  0   sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xrref2  load2  nref2  0      rppd w=0.5u l=69u
xmref2  nref2  nref2  0  0   sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xrref3  load3  nref3  0      rppd w=0.5u l=69u
xmref3  nref3  nref3  0  0   sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xrref4  load4  nref4  0      rppd w=0.5u l=69u
xmref4  nref4  nref4  0  0   sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

.control
* The operating point is read at the end of a transient that starts from it,
* so a failed operating point cannot pass for one.
tran 10n 2u
let last = length(time) - 1
let ib1 = i(vsense1)[last]
let ib2 = i(vsense2)[last]
let ib3 = i(vsense3)[last]
let ib4 = i(vsense4)[last]
let ib1_ua = 1e6 * ib1
let ib2_ua = 1e6 * ib2
let ib3_ua = 1e6 * ib3
let ib4_ua = 1e6 * ib4

* Every output carries two thirds of ibias, two PMOS units against three.
let target = 2 * @iref[dc] / 3
let error1 = abs(ib1 - target) / target
let error2 = abs(ib2 - target) / target
let error3 = abs(ib3 - target) / target
let error4 = abs(ib4 - target) / target
let worst12 = 0.5 * (error1 + error2 + abs(error1 - error2))
let worst34 = 0.5 * (error3 + error4 + abs(error3 - error4))
let ib_error_pct = 100 * (0.5 * (worst12 + worst34 + abs(worst12 - worst34)))
let idd_ua = -1e6 * i(vsup)[last]
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "ib4_ua = $&ib4_ua"
echo "ib_error_pct = $&ib_error_pct"
echo "idd_ua = $&idd_ua"
.endc

.end
