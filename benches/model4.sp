model4: Verilog-A fourth-order filter response at the fitted parameters
* ==============================================================================
* model4.sp                  Verilog-A model response, fourth order
* ==============================================================================
* As benches/model.sp, with the aaf4 card: the model bench puts the corner's
* fitted parameters above this deck, each op-amp's from the fit of its cell.

.model filt aaf4 code={code} cfixed={cfixed} cbit0={cbit0} cbit1={cbit1} cbit2={cbit2}
+ rin1={rin1} rsrc={rsrc} rd1={rd1} rf12={rf12} r21={r21} r23={r23}
+ r32={r32} r34={r34} r43={r43} rd4={rd4} cbody={cbody}
+ a01={a01} gbw1={gbw1} vn1={vn1} fk1={fk1}
+ a02={a02} gbw2={gbw2} vn2={vn2} fk2={fk2}
+ a03={a03} gbw3={gbw3} vn3={vn3} fk3={fk3}
+ a04={a04} gbw4={gbw4} vn4={vn4} fk4={fk4}

vinp    inp    0      dc {vicm} ac 0.5
vinn    inn    0      dc {vicm} ac 0.5 180
nfilt   inp inn outp outn    filt

.control
ac dec 40 1k 20meg
let h = mag(v(outp) - v(outn))
wrdata model.dat h
.endc

.end
