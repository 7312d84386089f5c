bias: output currents into the op-amp reference loads
* ==============================================================================
* bias.sp                    Bias block output currents
* ==============================================================================

* supply and bias
vsup    vdd    0      {vdd}
iref    vdd    ibias  {ibias}

* trim pins at code 3
vtrim0  trim0  0      {vdd}
vtrim1  trim1  0      {vdd}
vtrim2  trim2  0      0

xdut    ibias ib1 ib2 trim0 trim1 trim2 vdd 0    bias

* op-amp reference: 36 kohm over an 8/4 um diode
vsense1 ib1    load1  0
vsense2 ib2    load2  0
xrref1  load1  nref1  0      rppd w=0.5u l=69u
xmref1  nref1  nref1  0  0   sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xrref2  load2  nref2  0      rppd w=0.5u l=69u
xmref2  nref2  nref2  0  0   sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

.control
* The operating point is read at the end of a transient that starts from it,
* so a failed operating point cannot pass for one.
tran 10n 2u
let last = length(time) - 1
let ib1 = i(vsense1)[last]
let ib2 = i(vsense2)[last]
let ib1_ua = 1e6 * ib1
let ib2_ua = 1e6 * ib2
let target = @iref[dc]
let error1 = abs(ib1 - target) / target
let error2 = abs(ib2 - target) / target
let ib_error_pct = 100 * (0.5 * (error1 + error2 + abs(error1 - error2)))
let idd_ua = -1e6 * i(vsup)[last]
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib_error_pct = $&ib_error_pct"
echo "idd_ua = $&idd_ua"
.endc

.end
