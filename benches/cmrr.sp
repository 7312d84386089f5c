cmrr: common-mode rejection at 10 kHz
* ==============================================================================
* cmrr.sp                    Differential over common-mode gain at 10 kHz
* ==============================================================================

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

vinp    srcp   0      dc {vicm} ac 0.5
vinn    srcn   0      dc {vicm} ac 0.5 180

* The code stays at the pins' default, code 3. At 10 kHz, a twenty-fifth of
* the cutoff, the code moves the differential gain by less than 0.01 dB, and
* each mismatch sample's own trim search took most of the bench's time.
.control
op
.include guard.inc

* differential gain, 1 V differential source
ac lin 1 10k 10k
let gain_dm = mag(v(outp) - v(outn))
set gain_dm = "$&gain_dm"

* common-mode to differential gain, 1 V common-mode source
alter vinp acmag = 1
alter vinn acmag = 1
alter vinn acphase = 0
ac lin 1 10k 10k
let gain_cd = mag(v(outp) - v(outn))

* The floor keeps a perfectly matched run finite (about 240 dB).
let cmrr_db = db($gain_dm) - db(gain_cd + 1e-12)
echo "cmrr_db = $&cmrr_db"
.endc

.end
