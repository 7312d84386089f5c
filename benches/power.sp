power: idle supply power
* ==============================================================================
* power.sp                   Idle supply power including the bias input
* ==============================================================================

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

vinp    srcp   0      dc {vicm}
vinn    srcn   0      dc {vicm}

.control
.include trim.inc

tran 100n 20u
.include guard.inc

* vsup also feeds the 5 uA bias source
let supply_power = -v(vdd) * i(vsup)
meas tran p_w avg supply_power from=10u to=20u
let p_uw = 1e6 * p_w
echo "p_uw = $&p_uw"
.endc

.end
