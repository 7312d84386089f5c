noise: integrated differential output noise
* ==============================================================================
* noise.sp                   Output noise from 1 kHz to 1 MHz
* ==============================================================================

.include fixture.inc

vinp    srcp   0      dc {vicm} ac 0.5
vinn    srcn   0      dc {vicm} ac 0.5 180

.control
.include trim.inc

op
.include guard.inc

* The trailing 1 keeps every noise source in the integrated plot, which is
* written out so that the share of each block can be summed.
noise v(outp, outn) vinp dec 20 1k 1meg 1
let vn_uv = 1e6 * onoise_total
echo "vn_uv = $&vn_uv"
set filetype = ascii
write noise.raw

* output density for make model-spectra, from the spectrum plot made just before
* the integrated one
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
.endc

.end
