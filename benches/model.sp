model: Verilog-A filter response at the fitted parameters
* ==============================================================================
* model.sp                   Verilog-A model response
* ==============================================================================
* The model bench puts the corner's fitted parameters above this deck as
* .param lines. The source resistance is a model parameter, so the inputs are
* driven directly.

.model filt aaf code={code} cfixed={cfixed} cbit0={cbit0} cbit1={cbit1} cbit2={cbit2}
+ rin={rin} rsrc={rsrc} rdamp={rdamp} rfb={rfb} r2={r2}
+ a01={a0} gbw1={gbw} vn1={vn} fk1={fk}
+ a02={a0} gbw2={gbw} vn2={vn} fk2={fk}

vinp    inp    0      dc {vicm} ac 0.5
vinn    inn    0      dc {vicm} ac 0.5 180
nfilt   inp inn outp outn    filt

.control
ac dec 40 1k 20meg
let h = mag(v(outp) - v(outn))
wrdata model.dat h
.endc

.end
