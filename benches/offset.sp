offset: differential output offset before trim
* ==============================================================================
* offset.sp                  Untrimmed differential output offset
* ==============================================================================

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

vinp    srcp   0      dc {vicm}
vinn    srcn   0      dc {vicm}

.control
* Untrimmed, at code 3, the trim pins' default. No DC current flows in the
* capacitors, so the code moves the offset by less than 1 uV (0.5 uV between
* codes 0 and 3 at fast_cold), and the search is left out.

* The offset is read at the first point of a short transient, which is the
* operating point. Over the 2 us that follow, three times 1 / (2 pi 250 kHz),
* the output must stay within 0.1 mV of it, which shows that the point holds.
tran 50n 2u
.include guard.inc
let vdiff = v(outp) - v(outn)
let vos_v = vdiff[0]
let drift = vecmax(abs(vdiff - vos_v))
if drift gt 0.1e-3
  let drift_uv = 1e6 * drift
  echo "offset: the output moved $&drift_uv uV from its operating point in 2 us, no figure"
  quit
end

let vos_mv = 1e3 * vos_v
echo "vos_mv = $&vos_mv"
.endc

.end
