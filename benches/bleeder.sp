bleeder: sink rating and latency after the upper windows
.include ../cells/quantizer.sp
.include ../cells/window_detector.sp
.include ../cells/bleeder.sp

* supply, reference, enables
vsupply vin 0 {vdd}
vreference vref_source 0 0.5
rreference vref_source vref 10k
xcref vref 0 cap_cmim w=36.5u l=36.5u
vena ena 0 {vdd}
vclear clear_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rclear clear_source clear 1k
.param range_code = {(vdd > 1.1001 ? 1 : 0) + (vdd > 1.1701 ? 1 : 0) + (vdd > 1.2501 ? 1 : 0)}
vrange0 range0 0 {vdd * (range_code - 2 * floor(range_code / 2))}
vrange1 range1 0 {vdd * floor(range_code / 2)}

* V_OUT at 1.0 V, then 100 mV/ns to 1.2 V, then held at 1.05 V
* The drive is 0.1 Ohm, not 10 Ohm: 20 mA through 10 Ohm would pull V_OUT below
* the -50 mV window and clear the bleeder.
* the +50, +100 and +150 mV crossings come at 200.5, 201 and 201.5 ns
vdrive drive 0 pwl(0 1.0 200n 1.0 202n 1.2 204n 1.2 206n 1.05)
rdrive drive vout 0.1

* sensing and the bleeder, controller inputs loaded by 2 fF
xquant vin 0 vout vref ena dt0 dt1 dt2 dt3 dt4 dt5 dt6 tapl1 tapl2 tapl3 taph1 taph2 taph3 fb quantizer
xwindow vin 0 vref ena ena tapl1 tapl2 tapl3 taph1 taph2 taph3 droop1 droop2 droop3 rise1 rise2 rise3
+ window_detector
xbleed rise1 rise2 rise3 droop1 clear clear clear ena range0 range1 vin vout 0 bleed1 bleed2 bleed3 bleeder
cb1 bleed1 0 2f
cb2 bleed2 0 2f
cb3 bleed3 0 2f

.tran 0.02n 300n
.control
save v(vout) i(vdrive)
save @n.xbleed.xseg1.xsink_a.nsg13_lv_nmos[ids] @n.xbleed.xseg1.xsink_b.nsg13_lv_nmos[ids]
save @n.xbleed.xseg2.xsink_a.nsg13_lv_nmos[ids] @n.xbleed.xseg2.xsink_b.nsg13_lv_nmos[ids]
save @n.xbleed.xseg3.xsink_a.nsg13_lv_nmos[ids] @n.xbleed.xseg3.xsink_b.nsg13_lv_nmos[ids]
run
let seg1 = @n.xbleed.xseg1.xsink_a.nsg13_lv_nmos[ids] + @n.xbleed.xseg1.xsink_b.nsg13_lv_nmos[ids]
let seg2 = @n.xbleed.xseg2.xsink_a.nsg13_lv_nmos[ids] + @n.xbleed.xseg2.xsink_b.nsg13_lv_nmos[ids]
let seg3 = @n.xbleed.xseg3.xsink_a.nsg13_lv_nmos[ids] + @n.xbleed.xseg3.xsink_b.nsg13_lv_nmos[ids]
let total = seg1 + seg2 + seg3

* rating with every segment latched and V_OUT at 1.05 V
meas tran sink_a avg total from=280n to=300n
meas tran seg1_final avg seg1 from=280n to=300n
meas tran seg2_final avg seg2 from=280n to=300n
meas tran seg3_final avg seg3 from=280n to=300n
meas tran vout_held avg v(vout) from=280n to=300n

* each segment's time to half its own current, from its window's design crossing
let half1 = seg1 - seg1_final / 2
let half2 = seg2 - seg2_final / 2
let half3 = seg3 - seg3_final / 2
let full = total - 20m
meas tran t_half1 when half1=0 rise=1
meas tran t_half2 when half2=0 rise=1
meas tran t_half3 when half3=0 rise=1
meas tran t_full when full=0 rise=1
let delay1 = (t_half1 - 200.5n) * 1e9
let delay2 = (t_half2 - 201n) * 1e9
let delay3 = (t_half3 - 201.5n) * 1e9
let sink_ma = sink_a * 1000
let delay_ns = max(max(delay1, delay2), delay3)
let full_ns = (t_full - 201.5n) * 1e9
let vout_mv = vout_held * 1000
echo "sink_ma = $&sink_ma"
echo "delay_ns = $&delay_ns"
echo "segment1_delay_ns = $&delay1"
echo "segment2_delay_ns = $&delay2"
echo "segment3_delay_ns = $&delay3"
echo "full_ns = $&full_ns"
echo "vout_held_mv = $&vout_mv"
let s1 = seg1_final * 1000
let s2 = seg2_final * 1000
let s3 = seg3_final * 1000
echo "segment1_ma = $&s1"
echo "segment2_ma = $&s2"
echo "segment3_ma = $&s3"
.endc
