model offset: output offset of the Verilog-A model over drawn op-amp offsets
* ==============================================================================
* model_offset.sp            Verilog-A model output offset samples
* ==============================================================================
* make model-offset puts the netlist of a model bench run above this deck, with
* the instance nfilt replaced by one instance and one model card for each
* sample, each card with its own vos1 and vos2.

.control
op
set filetype = ascii
write offset.raw
.endc

.end
