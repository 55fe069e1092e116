quantizer: DT thresholds on slow V_OUT ramps
.include ../cells/quantizer.sp

* supplies and reference
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.1
vref vref_src 0 0.5
rref vref_src vref 10k
xfilter vref 0 cap_cmim w=36.5u l=36.5u

* enable at 10 ns with V_OUT between DT[3] and DT[4]
* The 390 ns hold covers the slow corners, where the D node takes over 100 ns to settle.
vena ena_src 0 pwl(0 0 10n 0 10.1n {vdd})
rena ena_src ena 50

* V_OUT ramps at 1 mV/ns, 0.84 to 1.16 V and back, then steps 40 mV either side of DT[3]
vout_src out_src 0 pwl(0 1.015 400n 1.015 410n 0.84 440n 0.84 760n 1.16 780n 1.16 1100n 0.84
+ 1110n 0.96 1150n 0.96 1150.1n 1.04 1180n 1.04 1180.1n 0.96 1210n 0.96)
rout out_src vout 1

xdut vin 0 vout vref ena dt0 dt1 dt2 dt3 dt4 dt5 dt6 tapl1 tapl2 tapl3 taph1 taph2 taph3 fb quantizer

* loads: flop input and wire on DT, one window input on each window tap, lock comparator on FB
cdt0 dt0 0 4f
cdt1 dt1 0 4f
cdt2 dt2 0 4f
cdt3 dt3 0 4f
cdt4 dt4 0 4f
cdt5 dt5 0 4f
cdt6 dt6 0 4f
ctapl1 tapl1 0 8f
ctapl2 tapl2 0 8f
ctapl3 tapl3 0 8f
ctaph1 taph1 0 8f
ctaph2 taph2 0 8f
ctaph3 taph3 0 8f
cfb fb 0 5f

.control
save vin vout ena dt0 dt1 dt2 dt3 dt4 dt5 dt6 vsupply#branch vout_src#branch
tran 1n 1210n
let half = mean(v(vin))/2

* set sentinels first, because a failed measure keeps the old value
let up0 = -1
let up1 = -1
let up2 = -1
let up3 = -1
let up4 = -1
let up5 = -1
let up6 = -1
let dn0 = -1
let dn1 = -1
let dn2 = -1
let dn3 = -1
let dn4 = -1
let dn5 = -1
let dn6 = -1
let valid = -1
let cross1 = -1
let cross2 = -1
let edge1 = -1
let edge2 = -1
let iq = 1
let pd = 1
let ladder = 1

* rising V_OUT
meas tran up0 find v(vout) when v(dt0)=half rise=1 from=440n to=780n
meas tran up1 find v(vout) when v(dt1)=half rise=1 from=440n to=780n
meas tran up2 find v(vout) when v(dt2)=half rise=1 from=440n to=780n
meas tran up3 find v(vout) when v(dt3)=half rise=1 from=440n to=780n
meas tran up4 find v(vout) when v(dt4)=half rise=1 from=440n to=780n
meas tran up5 find v(vout) when v(dt5)=half rise=1 from=440n to=780n
meas tran up6 find v(vout) when v(dt6)=half rise=1 from=440n to=780n

* falling V_OUT
meas tran dn0 find v(vout) when v(dt0)=half fall=1 from=780n to=1100n
meas tran dn1 find v(vout) when v(dt1)=half fall=1 from=780n to=1100n
meas tran dn2 find v(vout) when v(dt2)=half fall=1 from=780n to=1100n
meas tran dn3 find v(vout) when v(dt3)=half fall=1 from=780n to=1100n
meas tran dn4 find v(vout) when v(dt4)=half fall=1 from=780n to=1100n
meas tran dn5 find v(vout) when v(dt5)=half fall=1 from=780n to=1100n
meas tran dn6 find v(vout) when v(dt6)=half fall=1 from=780n to=1100n

* enable time and currents at V_OUT = 1.015 V
meas tran valid when v(dt3)=half rise=1 from=10n to=400n
meas tran pd avg vsupply#branch from=2n to=10n
meas tran iq avg vsupply#branch from=370n to=400n
meas tran ladder avg vout_src#branch from=370n to=400n

* step response with 40 mV overdrive
meas tran cross1 when v(vout)=1 rise=1 from=1150n to=1180n
meas tran cross2 when v(vout)=1 fall=1 from=1180n to=1210n
meas tran edge1 when v(dt3)=half rise=1 from=1150n to=1180n
meas tran edge2 when v(dt3)=half fall=1 from=1180n to=1210n

let measured = vector(22)
let measured[0] = up0
let measured[1] = up1
let measured[2] = up2
let measured[3] = up3
let measured[4] = up4
let measured[5] = up5
let measured[6] = up6
let measured[7] = dn0
let measured[8] = dn1
let measured[9] = dn2
let measured[10] = dn3
let measured[11] = dn4
let measured[12] = dn5
let measured[13] = dn6
let measured[14] = valid
let measured[15] = 0.5 - iq
let measured[16] = 0.5 - ladder
let measured[17] = cross1
let measured[18] = cross2
let measured[19] = edge1
let measured[20] = edge2
let measured[21] = 0.5 - pd
if vecmin(measured) < 0
  echo "quantizer bench: a measure failed"
  print measured
  quit 1
end

* Each threshold is the mean of its rising and falling trip points, which cancels latency and
* hysteresis. center_error_mv is |that mean for DT[3] - 1.000 V|, and min_gap_mv the smallest
* difference of adjacent means.
let thr = vector(7)
let thr[0] = (up0 + dn0)/2
let thr[1] = (up1 + dn1)/2
let thr[2] = (up2 + dn2)/2
let thr[3] = (up3 + dn3)/2
let thr[4] = (up4 + dn4)/2
let thr[5] = (up5 + dn5)/2
let thr[6] = (up6 + dn6)/2
let thr_mv = (thr - 1)*1000
let gaps = thr_mv[1,6] - thr_mv[0,5]
let center_error_mv = abs(thr_mv[3])
let min_gap_mv = vecmin(gaps)
let dt0_mv = thr_mv[0]
let dt1_mv = thr_mv[1]
let dt2_mv = thr_mv[2]
let dt3_mv = thr_mv[3]
let dt4_mv = thr_mv[4]
let dt5_mv = thr_mv[5]
let dt6_mv = thr_mv[6]
let enable_ns = (valid - 10.05e-9)*1e9
let step_up = (edge1 - cross1)*1e9
let step_down = (edge2 - cross2)*1e9
let step_ns = max(step_up, step_down)
let iq_ua = -iq*1e6
let pd_na = -pd*1e9
let ladder_ua = -ladder*1e6
echo "dt0_mv = $&dt0_mv"
echo "dt1_mv = $&dt1_mv"
echo "dt2_mv = $&dt2_mv"
echo "dt3_mv = $&dt3_mv"
echo "dt4_mv = $&dt4_mv"
echo "dt5_mv = $&dt5_mv"
echo "dt6_mv = $&dt6_mv"
echo "center_error_mv = $&center_error_mv"
echo "min_gap_mv = $&min_gap_mv"
echo "enable_ns = $&enable_ns"
echo "step_ns = $&step_ns"
echo "iq_ua = $&iq_ua"
echo "ladder_ua = $&ladder_ua"
echo "pd_na = $&pd_na"
rusage totcputime
.endc
.end
