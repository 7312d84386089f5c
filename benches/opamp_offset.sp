opamp offset: input offset of op-amp A in the first integrator
* ==============================================================================
* opamp_offset.sp            Op-amp input offset in the first integrator
* ==============================================================================
* The integrating capacitors carry no DC, so op-amp A sits in the resistor
* network alone. The noise gain is 3 at DC, with the input and op-amp 2's
* output held at the common mode, so the output offset over 3 is the input
* offset of the op-amp together with its share of resistor mismatch.
* Op-amp C sits in the same network built of ideal resistors, which carry no
* mismatch, so it gives the op-amp's own share. It is a measuring aid only.

vdda     vdda   0      dc {vdd}
vddx     vddx   0      dc {vdd}
ibs      vddx   bref   dc {ibias}
vgnd     vgnd   0      dc {vicm}
vainp    asrcp  0      dc {vicm}
vainn    asrcn  0      dc {vicm}

xbias    bref ib1 ib2 trim0 trim1 trim2 vddx 0        bias
xa       san sap oap oan acm cma cma ib1 vdda 0       opamp
rasp     asrcp  ainp   {rsrc}
rasn     asrcn  ainn   {rsrc}
xanet    ainp ainn acm sap san oap oan vgnd vgnd vgnd vgnd 0   aafnet

xc       scn scp ocp ocn ccm cmc cmc ib2 vdda 0       opamp
rcsp     asrcp  cinp   {rsrc}
rcsn     asrcn  cinn   {rsrc}
rcin1    cinp   scn    49k
rcin2    cinn   scp    49k
rcdp1    ocp    scp    50k
rcdp2    ocn    scn    50k
rcfb1    vgnd   scp    50k
rcfb2    vgnd   scn    50k
rccp     cinp   ccm    500k
rccn     cinn   ccm    500k

.control
set num_threads=1
save v(oap) v(oan) v(ocp) v(ocn) v(vgnd)
tran 20n 5u
let last = length(time) - 1
let cm_a = (v(oap)[last] + v(oan)[last]) / 2
let cm_c = (v(ocp)[last] + v(ocn)[last]) / 2
if abs(cm_a - v(vgnd)[last]) gt 0.05 or abs(cm_c - v(vgnd)[last]) gt 0.05
  echo "guard failed: output common modes $&cm_a V and $&cm_c V, no figure"
  quit
end
echo "cm_a_v = $&cm_a"
echo "cm_c_v = $&cm_c"
let vos_mv = (v(oap)[last] - v(oan)[last]) / 3 * 1e3
let vos_alone_mv = (v(ocp)[last] - v(ocn)[last]) / 3 * 1e3
echo "vos_mv = $&vos_mv"
echo "vos_alone_mv = $&vos_alone_mv"
.endc

.end
