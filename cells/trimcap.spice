* ==============================================================================
* trimcap.spice              Integrating capacitor with 3-bit trim
* ==============================================================================
* C = Cu (14 + code) from a to b. Every unit is the same cap_cmim, and each
* switched group repeats the 1 Cu switch, tie and strap, so its parasitics
* scale with the bit weight.

.subckt trimcap a b trim0 trim1 trim2 vdd vss

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------

* Minimum inverters, since the load is static. A low trim bit gives offN high
* and onN low, which opens the group and closes its tie.
* bit 0
xdn0a   off0  trim0  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xdp0a   off0  trim0  vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  pd=2.68u   as=0.34p   ps=2.68u
xdn0b   on0   off0   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xdp0b   on0   off0   vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  pd=2.68u   as=0.34p   ps=2.68u

* bit 1
xdn1a   off1  trim1  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xdp1a   off1  trim1  vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  pd=2.68u   as=0.34p   ps=2.68u
xdn1b   on1   off1   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xdp1b   on1   off1   vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  pd=2.68u   as=0.34p   ps=2.68u

* bit 2
xdn2a   off2  trim2  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xdp2a   off2  trim2  vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  pd=2.68u   as=0.34p   ps=2.68u
xdn2b   on2   off2   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xdp2b   on2   off2   vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  pd=2.68u   as=0.34p   ps=2.68u

* ------------------------------------------------------------------------------
* Fixed units
* ------------------------------------------------------------------------------

* 18.735 x 18.73 um gives Cu = 529.4 fF at typical, area and edge together
xcf1    a     b      cap_cmim    w=18.735u  l=18.73u
xcf2    a     b      cap_cmim    w=18.735u  l=18.73u
xcf3    a     b      cap_cmim    w=18.735u  l=18.73u
xcf4    a     b      cap_cmim    w=18.735u  l=18.73u
xcf5    a     b      cap_cmim    w=18.735u  l=18.73u
xcf6    a     b      cap_cmim    w=18.735u  l=18.73u
xcf7    a     b      cap_cmim    w=18.735u  l=18.73u
xcf8    a     b      cap_cmim    w=18.735u  l=18.73u
xcf9    a     b      cap_cmim    w=18.735u  l=18.73u
xcf10   a     b      cap_cmim    w=18.735u  l=18.73u
xcf11   a     b      cap_cmim    w=18.735u  l=18.73u
xcf12   a     b      cap_cmim    w=18.735u  l=18.73u
xcf13   a     b      cap_cmim    w=18.735u  l=18.73u
xcf14   a     b      cap_cmim    w=18.735u  l=18.73u

* ------------------------------------------------------------------------------
* Switched units
* ------------------------------------------------------------------------------

* The series switch is a transmission gate. The PMOS carries the unit at
* 1.08 V, where an NMOS at 0.6 V has no overdrive. Its VSG is held at 0.6 V
* by the summing node, so a higher supply only adds back bias, and at 1.32 V
* the NMOS, gated by onN, takes over. 44 um (8 x 5.5 um) of PMOS per unit
* keeps the 4 Cu group at 1.6 kohm at ss, 1.08 V and -40 C with its gate
* 50 mV above ground, against a limit of 2.1 kohm. The drains, the smaller
* diffusions, face the summing node.
* The tie is a minimum transmission gate, because it only holds the free
* plate of an open group at b and carries no signal current.

* bit 0, 1 Cu
xc0     x0    b      cap_cmim    w=18.735u  l=18.73u
xs0     a     off0   x0    vdd   sg13_lv_pmos  w=44u   l=0.13u  ng=8  ad=8.36p  pd=47.04u  as=10.01p  ps=58.64u
xsn0    a     on0    x0    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=1  ad=1.36p  pd=8.68u   as=1.36p   ps=8.68u
xtn0    x0    off0   b     vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtp0    x0    on0    b     vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u

* bit 1, 2 Cu
xc1a    x1    b      cap_cmim    w=18.735u  l=18.73u
xc1b    x1    b      cap_cmim    w=18.735u  l=18.73u
xs1a    a     off1   x1    vdd   sg13_lv_pmos  w=44u   l=0.13u  ng=8  ad=8.36p  pd=47.04u  as=10.01p  ps=58.64u
xsn1a   a     on1    x1    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=1  ad=1.36p  pd=8.68u   as=1.36p   ps=8.68u
xs1b    a     off1   x1    vdd   sg13_lv_pmos  w=44u   l=0.13u  ng=8  ad=8.36p  pd=47.04u  as=10.01p  ps=58.64u
xsn1b   a     on1    x1    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=1  ad=1.36p  pd=8.68u   as=1.36p   ps=8.68u
xtn1a   x1    off1   b     vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtp1a   x1    on1    b     vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtn1b   x1    off1   b     vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtp1b   x1    on1    b     vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u

* bit 2, 4 Cu
xc2a    x2    b      cap_cmim    w=18.735u  l=18.73u
xc2b    x2    b      cap_cmim    w=18.735u  l=18.73u
xc2c    x2    b      cap_cmim    w=18.735u  l=18.73u
xc2d    x2    b      cap_cmim    w=18.735u  l=18.73u
xs2a    a     off2   x2    vdd   sg13_lv_pmos  w=44u   l=0.13u  ng=8  ad=8.36p  pd=47.04u  as=10.01p  ps=58.64u
xsn2a   a     on2    x2    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=1  ad=1.36p  pd=8.68u   as=1.36p   ps=8.68u
xs2b    a     off2   x2    vdd   sg13_lv_pmos  w=44u   l=0.13u  ng=8  ad=8.36p  pd=47.04u  as=10.01p  ps=58.64u
xsn2b   a     on2    x2    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=1  ad=1.36p  pd=8.68u   as=1.36p   ps=8.68u
xs2c    a     off2   x2    vdd   sg13_lv_pmos  w=44u   l=0.13u  ng=8  ad=8.36p  pd=47.04u  as=10.01p  ps=58.64u
xsn2c   a     on2    x2    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=1  ad=1.36p  pd=8.68u   as=1.36p   ps=8.68u
xs2d    a     off2   x2    vdd   sg13_lv_pmos  w=44u   l=0.13u  ng=8  ad=8.36p  pd=47.04u  as=10.01p  ps=58.64u
xsn2d   a     on2    x2    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=1  ad=1.36p  pd=8.68u   as=1.36p   ps=8.68u
xtn2a   x2    off2   b     vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtp2a   x2    on2    b     vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtn2b   x2    off2   b     vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtp2b   x2    on2    b     vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtn2c   x2    off2   b     vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtp2c   x2    on2    b     vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtn2d   x2    off2   b     vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u
xtp2d   x2    on2    b     vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  pd=1.68u   as=0.17p   ps=1.68u

.ends trimcap
