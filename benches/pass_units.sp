pass_units: coarse and fine unit currents and their ratio
.include ../cells/coarse_unit.sp
.include ../cells/fine_unit.sp

* budget point: V_SD 90 mV at the corner's supply
von on 0 {vdd}
vin vin 0 {vdd}
vcoarse coarse 0 {vdd - 0.09}
xcoarse on vin coarse 0 coarse_unit

* each range entry: VIN = 1.0 V + V_DO, units at V_SD = V_DO
vin0 vin0 0 1.10
vin1 vin1 0 1.17
vin2 vin2 0 1.25
vin3 vin3 0 1.32
von0 on0 0 1.10
von1 on1 0 1.17
von2 on2 0 1.25
von3 on3 0 1.32
vc0 c0 0 1.0
vc1 c1 0 1.0
vc2 c2 0 1.0
vc3 c3 0 1.0
vf0 f0 0 1.0
vf1 f1 0 1.0
vf2 f2 0 1.0
vf3 f3 0 1.0
xc0 on0 vin0 c0 0 coarse_unit
xc1 on1 vin1 c1 0 coarse_unit
xc2 on2 vin2 c2 0 coarse_unit
xc3 on3 vin3 c3 0 coarse_unit
xf0 on0 vin0 f0 0 fine_unit
xf1 on1 vin1 f1 0 fine_unit
xf2 on2 vin2 f2 0 fine_unit
xf3 on3 vin3 f3 0 fine_unit

.control
op
let coarse_ma = i(vcoarse) * 1000
echo "coarse_ma = $&coarse_ma"
let ratio0 = i(vc0) / i(vf0)
let ratio1 = i(vc1) / i(vf1)
let ratio2 = i(vc2) / i(vf2)
let ratio3 = i(vc3) / i(vf3)
echo "fine_per_coarse_range0 = $&ratio0"
echo "fine_per_coarse_range1 = $&ratio1"
echo "fine_per_coarse_range2 = $&ratio2"
echo "fine_per_coarse_range3 = $&ratio3"
let fine_ua3 = i(vf3) * 1e6
echo "fine_ua_range3 = $&fine_ua3"
.endc
