window_detector: set points, hysteresis, latency into the async array, currents
.include ../cells/quantizer.sp
.include ../cells/window_detector.sp
.include ../cells/async_array.sp

.subckt latch_input A VIN VSS
xp Y A VIN VIN sg13_lv_pmos w=1u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends latch_input

* supplies and reference
* the quantizer, the windows and the async array have their own supplies for the currents
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.1
vsupplyw vinw_src 0 {vdd}
rsupplyw vinw_src vinw 0.1
vsupplya vina_src 0 {vdd}
rsupplya vina_src vina 0.1
vref vref_src 0 0.5
rref vref_src vref 10k
xfilter vref 0 cap_cmim w=36.5u l=36.5u

* strength class, the one the controller sets at the corner's supply
.param sel = {vdd < 1.15 ? 0 : (vdd < 1.26 ? 3 : 5)}
vsel0 sel0_src 0 {vdd * (sel - 2 * floor(sel / 2))}
vsel1 sel1_src 0 {vdd * (floor(sel / 2) - 2 * floor(sel / 4))}
vsel2 sel2_src 0 {vdd * floor(sel / 4)}
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k

* enables
* ENW follows ENA by two clocks with V_OUT at 1.0 V, and falls at 970 ns with every RISE
* condition present. V_OUT then falls through every DROOP level with ENW low.
vena ena_src 0 pwl(0 0 5n 0 5.1n {vdd})
rena ena_src ena 50
venw enw_src 0 pwl(0 0 45n 0 45.1n {vdd} 970n {vdd} 970.1n 0)
renw enw_src enw 50

* V_OUT
* 1 mV/ns down to 0.82 V, up to 1.18 V and back for the set points, then three 50 mV/ns
* falls from 1.0 V, one for each async segment, and one 50 mV/ns rise
vout_src out_src 0 pwl(0 1.0 80n 1.0 260n 0.82 620n 1.18 800n 1.0
+ 840n 1.0 844n 0.8 850n 0.8 858n 1.0 880n 1.0 884n 0.8 890n 0.8 898n 1.0
+ 920n 1.0 924n 0.8 930n 0.8 938n 1.0 960n 1.0 964n 1.2 975n 1.2 980n 1.0 985n 0.8 1000n 0.8)
rout out_src vout 1

* async array outputs
* Each fast fall fires one segment with the other two held off (HOLDA), into a source at that
* segment's window level. Segment 3 latches, so its hold also clears it after its fall. Every
* segment is held off during the slow ramps.
vhold hold_src 0 pwl(0 1.0 838n 1.0 839n 0.95 870n 0.95 871n 0.90 910n 0.90 911n 0.85 950n 0.85 951n 1.0)
rhold hold_src hold 0.1
vholda1 holda1_src 0 pwl(0 {vdd} 835n {vdd} 835.1n 0 875n 0 875.1n {vdd})
rholda1 holda1_src holda1 1k
vholda2 holda2_src 0 pwl(0 {vdd} 875n {vdd} 875.1n 0 915n 0 915.1n {vdd})
rholda2 holda2_src holda2 1k
vholda3 holda3_src 0 pwl(0 {vdd} 915n {vdd} 915.1n 0 945n 0 945.1n {vdd})
rholda3 holda3_src holda3 1k

* compensated ladder, windows and async array
xq vin 0 vout vref ena dt0 dt1 dt2 dt3 dt4 dt5 dt6 tapl1 tapl2 tapl3 taph1 taph2 taph3 fb quantizer
xw vinw 0 vref ena enw tapl1 tapl2 tapl3 taph1 taph2 taph3 droop1 droop2 droop3 rise1 rise2 rise3 window_detector
xa droop1 droop2 droop3 holda1 holda2 holda3 enw sel0 sel1 sel2 vina hold 0 async1 async2 async3 async_array

* loads: flop inputs on DT, DROOP and RISE, lock comparator on FB, bleeder latches on RISE
cdt0 dt0 0 4f
cdt1 dt1 0 4f
cdt2 dt2 0 4f
cdt3 dt3 0 4f
cdt4 dt4 0 4f
cdt5 dt5 0 4f
cdt6 dt6 0 4f
cfb fb 0 5f
cdroop1 droop1 0 2f
cdroop2 droop2 0 2f
cdroop3 droop3 0 2f
casync1 async1 0 2f
casync2 async2 0 2f
casync3 async3 0 2f
xlr1 rise1 vinw 0 latch_input
xlr2 rise2 vinw 0 latch_input
xlr3 rise3 vinw 0 latch_input

* The 0.5 ns step limit is kept because the hysteresis edges stopped a 1 ns run with
* 'timestep too small' at tt and ff_hot.
.control
save vinw vout vref tapl1 tapl2 tapl3 taph1 taph2 taph3 droop1 droop2 droop3 rise1 rise2 rise3
save vsupplyw#branch vhold#branch xw.xdroop1.x xw.xdroop1.y xw.xrise1.x xw.d xw.clamp
tran 0.5n 1000n
wrdata window_waves.txt v(vout) v(tapl1) v(droop1) v(droop2) v(droop3) v(rise1) v(rise2) v(rise3) i(vhold) v(xw.xdroop1.x) v(xw.xdroop1.y) v(xw.xrise1.x) v(xw.d) v(xw.clamp)
let half = mean(v(vinw))/2

* set sentinels first, because a failed measure keeps the old value
let dset1 = -1
let dset2 = -1
let dset3 = -1
let dclr1 = -1
let dclr2 = -1
let dclr3 = -1
let rset1 = -1
let rset2 = -1
let rset3 = -1
let rclr1 = -1
let rclr2 = -1
let rclr3 = -1
let glitch1 = -1
let glitch2 = -1
let glitch3 = -1
let glitch4 = -1
let glitch5 = -1
let glitch6 = -1
let held1 = -1
let held2 = -1
let held3 = -1
let held4 = -1
let held5 = -1
let held6 = -1
let woke = -1
let iqw = 1
let pdw = 1
let tc1 = -1
let tc2 = -1
let tc3 = -1
let ta1 = -1
let ta2 = -1
let ta3 = -1
let off1 = -1e9
let off2 = -1e9
let off3 = -1e9
let on1 = -1e9
let on2 = -1e9
let on3 = -1e9
let tch1 = -1
let tch2 = -1
let tch3 = -1
let tr1 = -1
let tr2 = -1
let tr3 = -1
let tv = -1
let ttap = -1

* no output asserts at wake-up, and nothing is asserted with ENW low
meas tran glitch1 max v(droop1) from=46n to=80n
meas tran glitch2 max v(droop2) from=46n to=80n
meas tran glitch3 max v(droop3) from=46n to=80n
meas tran glitch4 max v(rise1) from=46n to=80n
meas tran glitch5 max v(rise2) from=46n to=80n
meas tran glitch6 max v(rise3) from=46n to=80n
meas tran woke when v(rise3)=half rise=1 from=960n to=970n
meas tran held1 max v(rise1) from=975n to=1000n
meas tran held2 max v(rise2) from=975n to=1000n
meas tran held3 max v(rise3) from=975n to=1000n
meas tran held4 max v(droop1) from=975n to=1000n
meas tran held5 max v(droop2) from=975n to=1000n
meas tran held6 max v(droop3) from=975n to=1000n

* slow fall: DROOP sets
meas tran dset1 find v(vout) when v(droop1)=half rise=1 from=80n to=260n
meas tran dset2 find v(vout) when v(droop2)=half rise=1 from=80n to=260n
meas tran dset3 find v(vout) when v(droop3)=half rise=1 from=80n to=260n

* slow rise: DROOP clears, RISE sets
meas tran dclr1 find v(vout) when v(droop1)=half fall=1 from=260n to=620n
meas tran dclr2 find v(vout) when v(droop2)=half fall=1 from=260n to=620n
meas tran dclr3 find v(vout) when v(droop3)=half fall=1 from=260n to=620n
meas tran rset1 find v(vout) when v(rise1)=half rise=1 from=260n to=620n
meas tran rset2 find v(vout) when v(rise2)=half rise=1 from=260n to=620n
meas tran rset3 find v(vout) when v(rise3)=half rise=1 from=260n to=620n

* slow fall back to 1.0 V: RISE clears
meas tran rclr1 find v(vout) when v(rise1)=half fall=1 from=620n to=800n
meas tran rclr2 find v(vout) when v(rise2)=half fall=1 from=620n to=800n
meas tran rclr3 find v(vout) when v(rise3)=half fall=1 from=620n to=800n

* window current at V_OUT = 1.0 V, and with ENA low
meas tran iqw avg vsupplyw#branch from=810n to=835n
meas tran pdw avg vsupplyw#branch from=1n to=5n

* each segment's current off and on at its window level
let iseg = i(vhold)
meas tran off1 avg iseg from=840n to=841n
meas tran on1 avg iseg from=848n to=850n
meas tran off2 avg iseg from=880n to=881n
meas tran on2 avg iseg from=888n to=890n
meas tran off3 avg iseg from=920n to=921n
meas tran on3 avg iseg from=928n to=930n
let half1 = iseg - (off1 + on1)/2
let half2 = iseg - (off2 + on2)/2
let half3 = iseg - (off3 + on3)/2

* tap crossings and segments at half current on the fast falls
let dtap1 = v(tapl1) - v(vref)
let dtap2 = v(tapl2) - v(vref)
let dtap3 = v(tapl3) - v(vref)
meas tran tc1 when dtap1=0 fall=1 from=840n to=846n
meas tran tc2 when dtap2=0 fall=1 from=880n to=886n
meas tran tc3 when dtap3=0 fall=1 from=920n to=926n
meas tran ta1 when half1=0 rise=1 from=840n to=850n
meas tran ta2 when half2=0 rise=1 from=880n to=890n
meas tran ta3 when half3=0 rise=1 from=920n to=930n

* tap crossings and RISE on the fast rise
let dtaph1 = v(taph1) - v(vref)
let dtaph2 = v(taph2) - v(vref)
let dtaph3 = v(taph3) - v(vref)
meas tran tch1 when dtaph1=0 rise=1 from=960n to=966n
meas tran tch2 when dtaph2=0 rise=1 from=960n to=966n
meas tran tch3 when dtaph3=0 rise=1 from=960n to=966n
meas tran tr1 when v(rise1)=half rise=1 from=960n to=970n
meas tran tr2 when v(rise2)=half rise=1 from=960n to=970n
meas tran tr3 when v(rise3)=half rise=1 from=960n to=970n

* tap lag: DROOP1's tap against V_OUT at the tap's own level
meas tran tv when v(vout)=0.955224 fall=1 from=840n to=846n
meas tran ttap when v(tapl1)=0.5 fall=1 from=840n to=846n

let measured = vector(48)
let measured[0] = dset1
let measured[1] = dset2
let measured[2] = dset3
let measured[3] = dclr1
let measured[4] = dclr2
let measured[5] = dclr3
let measured[6] = rset1
let measured[7] = rset2
let measured[8] = rset3
let measured[9] = rclr1
let measured[10] = rclr2
let measured[11] = rclr3
let measured[12] = glitch1 + 1e-3
let measured[13] = glitch2 + 1e-3
let measured[14] = glitch3 + 1e-3
let measured[15] = glitch4 + 1e-3
let measured[16] = glitch5 + 1e-3
let measured[17] = glitch6 + 1e-3
let measured[18] = held1 + 1e-3
let measured[19] = held2 + 1e-3
let measured[20] = held3 + 1e-3
let measured[21] = held4 + 1e-3
let measured[22] = held5 + 1e-3
let measured[23] = held6 + 1e-3
let measured[24] = woke
let measured[25] = 0.5 - iqw
let measured[26] = 0.5 - pdw
let measured[27] = tc1
let measured[28] = tc2
let measured[29] = tc3
let measured[30] = ta1
let measured[31] = ta2
let measured[32] = ta3
let measured[33] = off1 + 1
let measured[34] = off2 + 1
let measured[35] = off3 + 1
let measured[36] = on1 - off1 - 1e-3
let measured[37] = on2 - off2 - 1e-3
let measured[38] = on3 - off3 - 1e-3
let measured[39] = tch1
let measured[40] = tch2
let measured[41] = tch3
let measured[42] = tr1
let measured[43] = tr2
let measured[44] = tr3
let measured[45] = tv
let measured[46] = ttap
let measured[47] = 1
if vecmin(measured) lt 0
  echo "window bench: a measure failed"
  quit 1
end

* set points against their design levels
let errors = vector(6)
let errors[0] = abs(dset1 - 0.95)*1000
let errors[1] = abs(dset2 - 0.90)*1000
let errors[2] = abs(dset3 - 0.85)*1000
let errors[3] = abs(rset1 - 1.05)*1000
let errors[4] = abs(rset2 - 1.10)*1000
let errors[5] = abs(rset3 - 1.15)*1000
let threshold_error_mv = vecmax(errors)
let droop1_mv = (dset1 - 1)*1000
let droop2_mv = (dset2 - 1)*1000
let droop3_mv = (dset3 - 1)*1000
let rise1_mv = (rset1 - 1)*1000
let rise2_mv = (rset2 - 1)*1000
let rise3_mv = (rset3 - 1)*1000

* hysteresis, V_OUT referred
let hyst = vector(6)
let hyst[0] = (dclr1 - dset1)*1000
let hyst[1] = (dclr2 - dset2)*1000
let hyst[2] = (dclr3 - dset3)*1000
let hyst[3] = (rset1 - rclr1)*1000
let hyst[4] = (rset2 - rclr2)*1000
let hyst[5] = (rset3 - rclr3)*1000
let hysteresis_mv = vecmin(hyst)

* latency from each tap crossing VREF
let lat = vector(3)
let lat[0] = (ta1 - tc1)*1e9
let lat[1] = (ta2 - tc2)*1e9
let lat[2] = (ta3 - tc3)*1e9
let latency_ns = vecmax(lat)
let segment1_ns = lat[0]
let segment2_ns = lat[1]
let segment3_ns = lat[2]
let rlat = vector(3)
let rlat[0] = (tr1 - tch1)*1e9
let rlat[1] = (tr2 - tch2)*1e9
let rlat[2] = (tr3 - tch3)*1e9
let rise_latency_ns = vecmax(rlat)
let tap_lag_ns = (ttap - tv)*1e9

* currents and disabled outputs
let held = vector(6)
let held[0] = held1
let held[1] = held2
let held[2] = held3
let held[3] = held4
let held[4] = held5
let held[5] = held6
let glitch = vector(6)
let glitch[0] = glitch1
let glitch[1] = glitch2
let glitch[2] = glitch3
let glitch[3] = glitch4
let glitch[4] = glitch5
let glitch[5] = glitch6
let disabled_mv = vecmax(held)*1000
let wake_glitch_mv = vecmax(glitch)*1000
let iq_ua = -iqw*1e6
let off_na = -pdw*1e9
let segment1_ma = (on1 - off1)*1e3
let segment2_ma = (on2 - off2)*1e3
let segment3_ma = (on3 - off3)*1e3
if disabled_mv gt 100
  echo "window bench: an output is asserted with ENW low"
  quit 1
end
if wake_glitch_mv gt 100
  echo "window bench: an output asserted at wake-up"
  quit 1
end

echo "droop1_mv = $&droop1_mv"
echo "droop2_mv = $&droop2_mv"
echo "droop3_mv = $&droop3_mv"
echo "rise1_mv = $&rise1_mv"
echo "rise2_mv = $&rise2_mv"
echo "rise3_mv = $&rise3_mv"
echo "threshold_error_mv = $&threshold_error_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "segment1_ns = $&segment1_ns"
echo "segment2_ns = $&segment2_ns"
echo "segment3_ns = $&segment3_ns"
echo "latency_ns = $&latency_ns"
echo "rise_latency_ns = $&rise_latency_ns"
echo "tap_lag_ns = $&tap_lag_ns"
echo "segment1_ma = $&segment1_ma"
echo "segment2_ma = $&segment2_ma"
echo "segment3_ma = $&segment3_ma"
echo "disabled_mv = $&disabled_mv"
echo "wake_glitch_mv = $&wake_glitch_mv"
echo "iq_ua = $&iq_ua"
echo "off_na = $&off_na"
rusage time
.endc
.end
