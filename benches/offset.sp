offset: differential output offset before trim
* ==============================================================================
* offset.sp                  Untrimmed differential output offset
* ==============================================================================

.include fixture.inc

vinp    srcp   0      dc {vicm}
vinn    srcn   0      dc {vicm}

.control
.include trim.inc

tran 20n 20u
.include guard.inc

let vdiff = v(outp) - v(outn)
meas tran vos_v avg vdiff from=15u to=20u
let vos_mv = 1e3 * vos_v
echo "vos_mv = $&vos_mv"
.endc

.end
