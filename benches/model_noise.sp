model noise: output noise of the Verilog-A model at the fitted parameters
* ==============================================================================
* model_noise.sp             Verilog-A model output noise
* ==============================================================================
* make model-spectra puts the netlist of a model bench run above this deck:
* the corner header, the fitted .param lines, the model card, the sources and
* the instance nfilt.

.control

* density to 10 MHz
noise v(outp, outn) vinp dec 20 1k 10meg
setplot previous
wrdata noise_spectrum.dat onoise_spectrum

* integrated over the band of the noise row, every source kept
noise v(outp, outn) vinp dec 20 1k 1meg 1
let vn_uv = 1e6 * onoise_total
echo "vn_uv = $&vn_uv"
set filetype = ascii
write noise.raw
.endc

.end
