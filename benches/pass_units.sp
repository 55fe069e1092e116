pass_units: coarse and fine unit currents at V_SD 90 mV
.include ../cells/coarse_unit.sp
.include ../cells/fine_unit.sp

vin vin 0 {vdd}
vcoarse coarse 0 {vdd-0.09}
vfine fine 0 {vdd-0.09}
von on 0 {vdd}
xcoarse on vin coarse 0 coarse_unit
xfine on vin fine 0 fine_unit

.control
op
let icoarse = -i(vcoarse)
let ifine = -i(vfine)
print icoarse
let coarse_ma = icoarse*1000
let fine_ratio = icoarse/ifine
echo "coarse_ma = $&coarse_ma"
echo "fine_ratio = $&fine_ratio"
.endc
