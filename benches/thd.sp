thd: distortion of a 0.8 Vppd 20 kHz output
* ==============================================================================
* thd.sp                     Harmonic distortion at 20 kHz, 0.8 Vppd out
* ==============================================================================

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

* 0.4 V differential amplitude, the filter gain is 1 at 20 kHz
vinp    srcp   0      dc {vicm} sin({vicm}  0.2 20k)
vinn    srcn   0      dc {vicm} sin({vicm} -0.2 20k)

.control
.include trim.inc

* one period to settle, then two periods at 256 points each
tran 195.3125n 150u 50u 195.3125n
.include guard.inc

linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata thd.dat vout
.endc

.end
