cutoff: differential response after trim
* ==============================================================================
* cutoff.sp                  Cutoff frequency after the trim search
* ==============================================================================

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

vinp    srcp   0      dc {vicm} ac 0.5
vinn    srcn   0      dc {vicm} ac 0.5 180

.control
.include trim.inc

op
.include guard.inc

* 1 V differential source, so h is the gain
ac dec 40 1k 10meg
let h = mag(v(outp) - v(outn))
wrdata cutoff.dat h
.endc

.end
