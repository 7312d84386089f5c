function: two-tone rejection through the source resistance
* ==============================================================================
* function.sp                Two-tone transient, 20 kHz passed, 1 MHz stopped
* ==============================================================================

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

* 0.2 V differential amplitude for each tone
vinp    srcp   tonep  dc {vicm} sin({vicm}  0.1 20k)
vtonep  tonep  0      dc 0      sin(0       0.1 1meg)
vinn    srcn   tonen  dc {vicm} sin({vicm} -0.1 20k)
vtonen  tonen  0      dc 0      sin(0      -0.1 1meg)

.control
.include trim.inc

* 10 us to settle, then one 20 kHz period at 64 points per 1 MHz period
tran 15.625n 60u 10u 15.625n
.include guard.inc

linearize v(srcp) v(srcn) v(outp) v(outn)
let vin  = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata function.dat vin vout
.endc

.end
