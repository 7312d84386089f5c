offset: differential output offset before trim
* ==============================================================================
* offset.sp                  Untrimmed differential output offset
* ==============================================================================

.include fixture.inc

vinp    srcp   0      dc {vicm}
vinn    srcn   0      dc {vicm}

.control
* Untrimmed, at code 3, the trim pins' default. No DC current flows in the
* capacitors, so the code moves the offset by less than 1 uV (0.5 uV between
* codes 0 and 3 at fast_cold), and the search is left out.

* The run starts from the operating point, so 10 us shows that it holds.
tran 50n 10u
.include guard.inc

let vdiff = v(outp) - v(outn)
meas tran vos_v avg vdiff from=7.5u to=10u
let vos_mv = 1e3 * vos_v
echo "vos_mv = $&vos_mv"
.endc

.end
