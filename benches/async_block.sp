async_block: async loop alone against a 0.5 to 20 mA ramp, code frozen
.include ../cells/quantizer.sp
.include ../cells/window_detector.sp
.include ../cells/async_array.sp
.include ../cells/output_cap.sp

* supply, reference, enables
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.1
vreference vref_source 0 0.5
rreference vref_source vref 10k
xcref vref 0 cap_cmim w=36.5u l=36.5u
vena ena 0 {vdd}
vclear clear_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rclear clear_source clear 1k
.param range_code = {(vdd > 1.1001 ? 1 : 0) + (vdd > 1.1701 ? 1 : 0) + (vdd > 1.2501 ? 1 : 0)}
vrange0 range0 0 {vdd * (range_code - 2 * floor(range_code / 2))}
vrange1 range1 0 {vdd * floor(range_code / 2)}

* frozen code: the array's pre-step current, held constant through the droop
iarray vin vout 0.52m

* load: 2 kOhm and a source ramped by 19.5 mA in 20 ns at 100 ns
rload vout 0 2k
iload vout 0 pwl(0 0 100n 0 120n 19.5m)

* sensing and the async array, controller inputs loaded by 2 fF
xquant vin 0 vout vref ena dt0 dt1 dt2 dt3 dt4 dt5 dt6 tapl1 tapl2 tapl3 taph1 taph2 taph3 fb quantizer
xwindow vin 0 vref ena ena tapl1 tapl2 tapl3 taph1 taph2 taph3 droop1 droop2 droop3 rise1 rise2 rise3
+ window_detector
xasync droop1 droop2 droop3 rise1 clear clear clear ena range0 range1 vin vout 0 async1 async2 async3 async_array
xcout vout 0 output_cap
ca1 async1 0 2f
ca2 async2 0 2f
ca3 async3 0 2f

.tran 0.05n 250n
.control
save v(vout) v(droop1) v(droop3) v(rise1)
run
meas tran vout_before avg v(vout) from=80n to=100n
meas tran vout_low min v(vout) from=100n to=250n
meas tran vout_high max v(vout) from=120n to=250n
meas tran vout_end avg v(vout) from=230n to=250n
let droop_mv = (vout_before - vout_low) * 1000
let overshoot_mv = (vout_high - vout_before) * 1000
let end_mv = (vout_end - vout_before) * 1000
echo "droop_mv = $&droop_mv"
echo "rebound_mv = $&overshoot_mv"
echo "held_mv = $&end_mv"
.endc
