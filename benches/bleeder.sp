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

* strength class, by default the one the controller sets at the corner's supply
.param sel = {vdd < 1.15 ? 0 : (vdd < 1.26 ? 3 : 5)}
vsel0 sel0_source 0 {vdd * (sel - 2 * floor(sel / 2))}
vsel1 sel1_source 0 {vdd * (floor(sel / 2) - 2 * floor(sel / 4))}
vsel2 sel2_source 0 {vdd * floor(sel / 4)}
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k

* V_OUT at 1.0 V, then 100 mV/ns to 1.2 V, then held at 1.05 V
* The drive is 0.1 Ohm, not 10 Ohm, because the rating is taken at 1.05 V and 20 mA through
* 10 Ohm would pull V_OUT 200 mV lower. The +50, +100 and +150 mV crossings come at 200.5,
* 201 and 201.5 ns.
vdrive drive 0 pwl(0 1.0 200n 1.0 202n 1.2 204n 1.2 206n 1.05)
rdrive drive vout 0.1

* sensing and the bleeder, controller inputs loaded by 2 fF
xquant vin 0 vout vref ena dt0 dt1 dt2 dt3 dt4 dt5 dt6 tapl1 tapl2 tapl3 taph1 taph2 taph3 fb quantizer
xwindow vin 0 vref ena ena tapl1 tapl2 tapl3 taph1 taph2 taph3 droop1 droop2 droop3 rise1 rise2 rise3
+ window_detector
xbleed rise1 rise2 rise3 clear clear clear ena sel0 sel1 sel2 vin vout 0 bleed1 bleed2 bleed3 bleeder
crise1 rise1 0 2f
crise2 rise2 0 2f
crise3 rise3 0 2f
cbleed1 bleed1 0 2f
cbleed2 bleed2 0 2f
cbleed3 bleed3 0 2f

.tran 0.02n 300n
.control
save v(vout) v(vin) v(rise1) v(rise2) v(rise3)
save @n.xbleed.xg1_7.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg1_6.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg1_5.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg1_4.xsink.nsg13_lv_nmos[ids]
save @n.xbleed.xg1_3.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg1_2.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg1_1.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg1_0.xsink.nsg13_lv_nmos[ids]
save @n.xbleed.xg2_7.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg2_6.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg2_5.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg2_4.xsink.nsg13_lv_nmos[ids]
save @n.xbleed.xg2_3.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg2_2.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg2_1.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg2_0.xsink.nsg13_lv_nmos[ids]
save @n.xbleed.xg3_7.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg3_6.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg3_5.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg3_4.xsink.nsg13_lv_nmos[ids]
save @n.xbleed.xg3_3.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg3_2.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg3_1.xsink.nsg13_lv_nmos[ids] @n.xbleed.xg3_0.xsink.nsg13_lv_nmos[ids]
run

* sum each segment's groups
let seg1 = @n.xbleed.xg1_7.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg1_6.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg1_5.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg1_4.xsink.nsg13_lv_nmos[ids]
let seg1 = seg1 + @n.xbleed.xg1_3.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg1_2.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg1_1.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg1_0.xsink.nsg13_lv_nmos[ids]
let seg2 = @n.xbleed.xg2_7.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg2_6.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg2_5.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg2_4.xsink.nsg13_lv_nmos[ids]
let seg2 = seg2 + @n.xbleed.xg2_3.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg2_2.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg2_1.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg2_0.xsink.nsg13_lv_nmos[ids]
let seg3 = @n.xbleed.xg3_7.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg3_6.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg3_5.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg3_4.xsink.nsg13_lv_nmos[ids]
let seg3 = seg3 + @n.xbleed.xg3_3.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg3_2.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg3_1.xsink.nsg13_lv_nmos[ids] + @n.xbleed.xg3_0.xsink.nsg13_lv_nmos[ids]
let total = seg1 + seg2 + seg3
let half = mean(v(vin)) / 2

* set sentinels first, because a failed measure keeps the old value
let sink_a = -1
let seg1_final = -1
let seg2_final = -1
let seg3_final = -1
let vout_held = -1
let t_half1 = -1
let t_half2 = -1
let t_half3 = -1
let t_rise1 = -1
let t_rise2 = -1
let t_rise3 = -1
let t_full = -1

* rating with every segment latched and V_OUT at 1.05 V
meas tran sink_a avg total from=280n to=300n
meas tran seg1_final avg seg1 from=280n to=300n
meas tran seg2_final avg seg2 from=280n to=300n
meas tran seg3_final avg seg3 from=280n to=300n
meas tran vout_held avg v(vout) from=280n to=300n

* each segment's time to half its own current, and RISE at half swing
let half1 = seg1 - seg1_final / 2
let rise1_level = v(rise1) - half
let half2 = seg2 - seg2_final / 2
let rise2_level = v(rise2) - half
let half3 = seg3 - seg3_final / 2
let rise3_level = v(rise3) - half
meas tran t_half1 when half1=0 rise=1 from=200n to=210n
meas tran t_half2 when half2=0 rise=1 from=200n to=210n
meas tran t_half3 when half3=0 rise=1 from=200n to=210n
meas tran t_rise1 when rise1_level=0 rise=1 from=200n to=210n
meas tran t_rise2 when rise2_level=0 rise=1 from=200n to=210n
meas tran t_rise3 when rise3_level=0 rise=1 from=200n to=210n
let full = total - 20m
meas tran t_full when full=0 rise=1 from=200n to=210n

let measured = vector(12)
let measured[0] = sink_a
let measured[1] = seg1_final
let measured[2] = seg2_final
let measured[3] = seg3_final
let measured[4] = vout_held
let measured[5] = t_half1
let measured[6] = t_half2
let measured[7] = t_half3
let measured[8] = t_rise1
let measured[9] = t_rise2
let measured[10] = t_rise3
let measured[11] = t_full
if vecmin(measured) lt 0
  echo "bleeder bench: a measure failed"
  quit 1
end

* figures
let crossing1 = 200.5n
let crossing2 = 201n
let crossing3 = 201.5n
let delay1 = (t_half1 - crossing1) * 1e9
let window1 = (t_rise1 - crossing1) * 1e9
let driver1 = (t_half1 - t_rise1) * 1e9
let delay2 = (t_half2 - crossing2) * 1e9
let window2 = (t_rise2 - crossing2) * 1e9
let driver2 = (t_half2 - t_rise2) * 1e9
let delay3 = (t_half3 - crossing3) * 1e9
let window3 = (t_rise3 - crossing3) * 1e9
let driver3 = (t_half3 - t_rise3) * 1e9
let sink_ma = sink_a * 1000
let delay_ns = max(max(delay1, delay2), delay3)
let driver_ns = max(max(driver1, driver2), driver3)
let window_room_ns = 3 - driver_ns
let full_ns = (t_full - crossing3) * 1e9
let vout_mv = vout_held * 1000
echo "sink_ma = $&sink_ma"
echo "delay_ns = $&delay_ns"
echo "full_ns = $&full_ns"
echo "driver_ns = $&driver_ns"
echo "window_room_ns = $&window_room_ns"
let s1 = seg1_final * 1000
echo "segment1_ma = $&s1"
echo "segment1_delay_ns = $&delay1"
echo "segment1_window_ns = $&window1"
echo "segment1_driver_ns = $&driver1"
let s2 = seg2_final * 1000
echo "segment2_ma = $&s2"
echo "segment2_delay_ns = $&delay2"
echo "segment2_window_ns = $&window2"
echo "segment2_driver_ns = $&driver2"
let s3 = seg3_final * 1000
echo "segment3_ma = $&s3"
echo "segment3_delay_ns = $&delay3"
echo "segment3_window_ns = $&window3"
echo "segment3_driver_ns = $&driver3"
echo "vout_held_mv = $&vout_mv"
.endc
