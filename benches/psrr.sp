psrr: supply rejection at 10 kHz and 1 MHz
* ==============================================================================
* psrr.sp                    Supply to output, differential and common mode
* ==============================================================================
* A design aid (make psrr): 20 mV on vdd, as an AC source of that amplitude,
* at 10 kHz and 1 MHz. The differential output of a matched filter carries
* none of it, so the mismatch samples give the differential figure; the
* common-mode output carries it with or without mismatch. Each figure is the
* output amplitude in dB against the 20 mV on vdd, and the rejection is its
* negative. The trim code stays at the pins' default, code 3.

.include fixture.inc

* KLU orders and factors the extracted filter's matrix several times faster
* than Sparse, with the same figures; only a noise analysis needs Sparse.
.option klu

vinp    srcp   0      dc {vicm}
vinn    srcn   0      dc {vicm}

.control
op
.include guard.inc
alter vsup acmag = 20m
* The floor keeps a perfectly matched run finite (about 240 dB).
ac lin 1 10k 10k
let dm = mag(v(outp) - v(outn))
let cm = mag((v(outp) + v(outn)) / 2)
let psrr_dm_10k_db = db(20m) - db(dm + 1e-14)
let psrr_cm_10k_db = db(20m) - db(cm + 1e-14)
echo "psrr_dm_10k_db = $&psrr_dm_10k_db"
echo "psrr_cm_10k_db = $&psrr_cm_10k_db"
ac lin 1 1meg 1meg
let dm = mag(v(outp) - v(outn))
let cm = mag((v(outp) + v(outn)) / 2)
let psrr_dm_1meg_db = db(20m) - db(dm + 1e-14)
let psrr_cm_1meg_db = db(20m) - db(cm + 1e-14)
echo "psrr_dm_1meg_db = $&psrr_dm_1meg_db"
echo "psrr_cm_1meg_db = $&psrr_cm_1meg_db"
.endc

.end
