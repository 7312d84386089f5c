trimcap bench: switch resistance, trimmed capacitance and leakage
* ==============================================================================
* trimcap.sp                 Trim capacitor block bench
* ==============================================================================
* Plate a is held at {vicm} by an ideal source that stands for the op-amp's
* virtual ground, and plate b is driven. The admittance seen at a gives the
* capacitance, and the difference between codes 7 and 3 isolates the 4 Cu
* group, whose series resistance is the real part of its impedance.

vdd     vdd   0     dc {vdd}
vss     ss    0     dc 0
va      a     0     dc {vicm}
vb      b     0     dc {vicm}  ac 1
vt0     t0    0     dc 0
vt1     t1    0     dc 0
vt2     t2    0     dc 0

xdut    a b t0 t1 t2 vdd ss  trimcap

.control
set num_threads=1

* supply level for the trim pins
op
set vhigh = "$&v(vdd)"

* code 0, leakage into the holding source
let ileak_na = i(va)*1e9
echo "ileak_na = $&ileak_na"

* capacitance at every code
foreach code 0 1 2 3 4 5 6 7
  let level0 = $vhigh * ($code % 2)
  let level1 = $vhigh * (floor($code / 2) % 2)
  let level2 = $vhigh * (floor($code / 4) % 2)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  ac lin 1 250k 250k
  let cpf = imag(i(va))/(2*pi*250e3)*1e12
  echo "c{$code}_pf = $&cpf"
end

* code 3, then code 7
alter vt0 dc = $vhigh
alter vt1 dc = $vhigh
alter vt2 dc = 0
ac lin 1 250k 250k
let y3r = real(i(va))
let y3i = imag(i(va))
set y3r = "$&y3r"
set y3i = "$&y3i"
alter vt2 dc = $vhigh
ac lin 1 250k 250k
let y7r = real(i(va))
let y7i = imag(i(va))

* 4 Cu group alone
let dr = y7r - $y3r
let di = y7i - $y3i
let ron4_ohm = dr/(dr^2 + di^2)
echo "ron4_ohm = $&ron4_ohm"

* A 50 mV threshold allowance: the cell's vss pin is raised, so the driver
* low level, and with it every switch gate, sits 50 mV above ground.
alter vss dc = 0.05
ac lin 1 250k 250k
let y7r = real(i(va))
let y7i = imag(i(va))
set y7r = "$&y7r"
set y7i = "$&y7i"
alter vt2 dc = 0
ac lin 1 250k 250k
let dr = $y7r - real(i(va))
let di = $y7i - imag(i(va))
let ron4_vt50_ohm = dr/(dr^2 + di^2)
echo "ron4_vt50_ohm = $&ron4_vt50_ohm"
.endc

.end
