window_detector: thresholds, hysteresis and latency on the ladder taps
.include ../cells/quantizer.sp
.include ../cells/window_detector.sp

.subckt latch_input A VIN VSS
xp Y A VIN VIN sg13_lv_pmos w=1u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends latch_input

* supplies and reference
* the quantizer, the windows and the reference windows have their own supplies for the currents
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.1
vsupplyw vinw_src 0 {vdd}
rsupplyw vinw_src vinw 0.1
vsupplyp vinp_src 0 {vdd}
rsupplyp vinp_src vinp 0.1
vref vref_src 0 0.5
rref vref_src vref 10k
xfilter vref 0 cap_cmim w=36.5u l=36.5u

* enables
* ENW follows ENA by two clocks as in the controller, with V_OUT at 1.0 V, and falls at the end
* with every RISE condition present
vena ena_src 0 pwl(0 0 5n 0 5.1n {vdd})
rena ena_src ena 50
venw enw_src 0 pwl(0 0 45n 0 45.1n {vdd} 1230n {vdd} 1230.1n 0)
renw enw_src enw 50

* V_OUT
* 1 mV/ns up and down for the thresholds, then 50 mV/ns down and up from 1.0 V for the latency
vout_src out_src 0 pwl(0 1.0 80n 1.0 90n 0.8 100n 0.8 500n 1.2 520n 1.2 920n 0.8 940n 0.8
+ 1020n 1.0 1070n 1.0 1074n 0.8 1100n 0.8 1150n 1.0 1200n 1.0 1204n 1.2 1250n 1.2)
rout out_src vout 1

* compensated ladder and the windows under test
xq vin 0 vout vref ena dt0 dt1 dt2 dt3 dt4 dt5 dt6 tapl1 tapl2 tapl3 taph1 taph2 taph3 fb quantizer
xw vinw 0 vref ena enw tapl1 tapl2 tapl3 taph1 taph2 taph3 droop1 droop2 droop3 rise1 rise2 rise3 window_detector

* loads: flop inputs on DT, lock comparator on FB, latch inputs on the windows
cdt0 dt0 0 4f
cdt1 dt1 0 4f
cdt2 dt2 0 4f
cdt3 dt3 0 4f
cdt4 dt4 0 4f
cdt5 dt5 0 4f
cdt6 dt6 0 4f
cfb fb 0 5f
xld1 droop1 vinw 0 latch_input
xld2 droop2 vinw 0 latch_input
xld3 droop3 vinw 0 latch_input
xlr1 rise1 vinw 0 latch_input
xlr2 rise2 vinw 0 latch_input
xlr3 rise3 vinw 0 latch_input

* uncompensated reference ladder
* the same rppd units, tap wiring and gate loads, without the cmim dividers
xp128 vout p127 0 rppd w=1u l=1.25u
xp127 p127 p126 0 rppd w=1u l=1.25u
xp126 p126 p125 0 rppd w=1u l=1.25u
xp125 p125 p124 0 rppd w=1u l=1.25u
xp124 p124 p123 0 rppd w=1u l=1.25u
xp123 p123 p122 0 rppd w=1u l=1.25u
xp122 p122 p121 0 rppd w=1u l=1.25u
xp121 p121 p120 0 rppd w=1u l=1.25u
xp120 p120 p119 0 rppd w=1u l=1.25u
xp119 p119 p118 0 rppd w=1u l=1.25u
xp118 p118 p117 0 rppd w=1u l=1.25u
xp117 p117 p116 0 rppd w=1u l=1.25u
xp116 p116 p115 0 rppd w=1u l=1.25u
xp115 p115 p114 0 rppd w=1u l=1.25u
xp114 p114 p113 0 rppd w=1u l=1.25u
xp113 p113 p112 0 rppd w=1u l=1.25u
xp112 p112 p111 0 rppd w=1u l=1.25u
xp111 p111 p110 0 rppd w=1u l=1.25u
xp110 p110 p109 0 rppd w=1u l=1.25u
xp109 p109 p108 0 rppd w=1u l=1.25u
xp108 p108 p107 0 rppd w=1u l=1.25u
xp107 p107 p106 0 rppd w=1u l=1.25u
xp106 p106 p105 0 rppd w=1u l=1.25u
xp105 p105 p104 0 rppd w=1u l=1.25u
xp104 p104 p103 0 rppd w=1u l=1.25u
xp103 p103 p102 0 rppd w=1u l=1.25u
xp102 p102 p101 0 rppd w=1u l=1.25u
xp101 p101 p100 0 rppd w=1u l=1.25u
xp100 p100 p99 0 rppd w=1u l=1.25u
xp99 p99 p98 0 rppd w=1u l=1.25u
xp98 p98 p97 0 rppd w=1u l=1.25u
xp97 p97 p96 0 rppd w=1u l=1.25u
xp96 p96 p95 0 rppd w=1u l=1.25u
xp95 p95 p94 0 rppd w=1u l=1.25u
xp94 p94 p93 0 rppd w=1u l=1.25u
xp93 p93 p92 0 rppd w=1u l=1.25u
xp92 p92 p91 0 rppd w=1u l=1.25u
xp91 p91 p90 0 rppd w=1u l=1.25u
xp90 p90 p89 0 rppd w=1u l=1.25u
xp89 p89 p88 0 rppd w=1u l=1.25u
xp88 p88 p87 0 rppd w=1u l=1.25u
xp87 p87 p86 0 rppd w=1u l=1.25u
xp86 p86 p85 0 rppd w=1u l=1.25u
xp85 p85 p84 0 rppd w=1u l=1.25u
xp84 p84 p83 0 rppd w=1u l=1.25u
xp83 p83 p82 0 rppd w=1u l=1.25u
xp82 p82 p81 0 rppd w=1u l=1.25u
xp81 p81 p80 0 rppd w=1u l=1.25u
xp80 p80 p79 0 rppd w=1u l=1.25u
xp79 p79 p78 0 rppd w=1u l=1.25u
xp78 p78 p77 0 rppd w=1u l=1.25u
xp77 p77 p76 0 rppd w=1u l=1.25u
xp76 p76 ptapl3 0 rppd w=1u l=1.25u
xp75 ptapl3 p74 0 rppd w=1u l=1.25u
xp74 p74 ptap0 0 rppd w=1u l=1.25u
xp73 ptap0 p72 0 rppd w=1u l=1.25u
xp72 p72 ptapl2 0 rppd w=1u l=1.25u
xp71 ptapl2 p70 0 rppd w=1u l=1.25u
xp70 p70 p69 0 rppd w=1u l=1.25u
xp69 p69 ptap1 0 rppd w=1u l=1.25u
xp68 ptap1 ptapl1 0 rppd w=1u l=1.25u
xp67 ptapl1 ptap2 0 rppd w=1u l=1.25u
xp66 ptap2 p65 0 rppd w=1u l=1.25u
xp65 p65 ptap3 0 rppd w=1u l=1.25u
xp64 ptap3 p63 0 rppd w=1u l=1.25u
xp63 p63 ptap4 0 rppd w=1u l=1.25u
xp62 ptap4 ptaph1 0 rppd w=1u l=1.25u
xp61 ptaph1 ptap5 0 rppd w=1u l=1.25u
xp60 ptap5 p59 0 rppd w=1u l=1.25u
xp59 p59 ptaph2 0 rppd w=1u l=1.25u
xp58 ptaph2 ptap6 0 rppd w=1u l=1.25u
xp57 ptap6 ptaph3 0 rppd w=1u l=1.25u
xp56 ptaph3 p55 0 rppd w=1u l=1.25u
xp55 p55 p54 0 rppd w=1u l=1.25u
xp54 p54 p53 0 rppd w=1u l=1.25u
xp53 p53 p52 0 rppd w=1u l=1.25u
xp52 p52 p51 0 rppd w=1u l=1.25u
xp51 p51 p50 0 rppd w=1u l=1.25u
xp50 p50 p49 0 rppd w=1u l=1.25u
xp49 p49 p48 0 rppd w=1u l=1.25u
xp48 p48 p47 0 rppd w=1u l=1.25u
xp47 p47 p46 0 rppd w=1u l=1.25u
xp46 p46 p45 0 rppd w=1u l=1.25u
xp45 p45 p44 0 rppd w=1u l=1.25u
xp44 p44 p43 0 rppd w=1u l=1.25u
xp43 p43 p42 0 rppd w=1u l=1.25u
xp42 p42 p41 0 rppd w=1u l=1.25u
xp41 p41 p40 0 rppd w=1u l=1.25u
xp40 p40 p39 0 rppd w=1u l=1.25u
xp39 p39 p38 0 rppd w=1u l=1.25u
xp38 p38 p37 0 rppd w=1u l=1.25u
xp37 p37 p36 0 rppd w=1u l=1.25u
xp36 p36 p35 0 rppd w=1u l=1.25u
xp35 p35 p34 0 rppd w=1u l=1.25u
xp34 p34 p33 0 rppd w=1u l=1.25u
xp33 p33 p32 0 rppd w=1u l=1.25u
xp32 p32 p31 0 rppd w=1u l=1.25u
xp31 p31 p30 0 rppd w=1u l=1.25u
xp30 p30 p29 0 rppd w=1u l=1.25u
xp29 p29 p28 0 rppd w=1u l=1.25u
xp28 p28 p27 0 rppd w=1u l=1.25u
xp27 p27 p26 0 rppd w=1u l=1.25u
xp26 p26 p25 0 rppd w=1u l=1.25u
xp25 p25 p24 0 rppd w=1u l=1.25u
xp24 p24 p23 0 rppd w=1u l=1.25u
xp23 p23 p22 0 rppd w=1u l=1.25u
xp22 p22 p21 0 rppd w=1u l=1.25u
xp21 p21 p20 0 rppd w=1u l=1.25u
xp20 p20 p19 0 rppd w=1u l=1.25u
xp19 p19 p18 0 rppd w=1u l=1.25u
xp18 p18 p17 0 rppd w=1u l=1.25u
xp17 p17 p16 0 rppd w=1u l=1.25u
xp16 p16 p15 0 rppd w=1u l=1.25u
xp15 p15 p14 0 rppd w=1u l=1.25u
xp14 p14 p13 0 rppd w=1u l=1.25u
xp13 p13 p12 0 rppd w=1u l=1.25u
xp12 p12 p11 0 rppd w=1u l=1.25u
xp11 p11 p10 0 rppd w=1u l=1.25u
xp10 p10 p9 0 rppd w=1u l=1.25u
xp9 p9 p8 0 rppd w=1u l=1.25u
xp8 p8 p7 0 rppd w=1u l=1.25u
xp7 p7 p6 0 rppd w=1u l=1.25u
xp6 p6 p5 0 rppd w=1u l=1.25u
xp5 p5 p4 0 rppd w=1u l=1.25u
xp4 p4 p3 0 rppd w=1u l=1.25u
xp3 p3 p2 0 rppd w=1u l=1.25u
xp2 p2 p1 0 rppd w=1u l=1.25u
xp1 p1 0 0 rppd w=1u l=1.25u
cwp75 ptapl3 0 2f
cwp73 ptap0 0 2f
cwp71 ptapl2 0 2f
cwp68 ptap1 0 2f
cwp67 ptapl1 0 2f
cwp66 ptap2 0 2f
cwp64 ptap3 0 2f
cwp62 ptap4 0 2f
cwp61 ptaph1 0 2f
cwp60 ptap5 0 2f
cwp58 ptaph2 0 2f
cwp57 ptap6 0 2f
cwp56 ptaph3 0 2f
vdrain pdrain 0 0.65
xpin0 pdrain ptap0 vinp vinp sg13_lv_pmos w=1.5u l=2u
xpin1 pdrain ptap1 vinp vinp sg13_lv_pmos w=1.5u l=2u
xpin2 pdrain ptap2 vinp vinp sg13_lv_pmos w=1.5u l=2u
xpin3 pdrain ptap3 vinp vinp sg13_lv_pmos w=3u l=2u ng=2
xpin4 pdrain ptap4 vinp vinp sg13_lv_pmos w=1.5u l=2u
xpin5 pdrain ptap5 vinp vinp sg13_lv_pmos w=1.5u l=2u
xpin6 pdrain ptap6 vinp vinp sg13_lv_pmos w=1.5u l=2u
xpfbr ptap3 pfb 0 rppd w=0.5u l=19u
xpfbc pfb 0 cap_cmim w=11.5u l=11.5u
xwp vinp 0 vref ena enw ptapl1 ptapl2 ptapl3 ptaph1 ptaph2 ptaph3 pdroop1 pdroop2 pdroop3 prise1 prise2 prise3 window_detector
xpld1 pdroop1 vinp 0 latch_input
xpld2 pdroop2 vinp 0 latch_input
xpld3 pdroop3 vinp 0 latch_input
xplr1 prise1 vinp 0 latch_input
xplr2 prise2 vinp 0 latch_input
xplr3 prise3 vinp 0 latch_input

* The 0.5 ns step limit is kept because the hysteresis edges stopped a 1 ns run with
* 'timestep too small' at tt and ff_hot.
.control
save vinw vout vref tapl1 taph1 ptapl1 ptaph1 droop1 droop2 droop3 rise1 rise2 rise3 pdroop1 prise1 vsupplyw#branch
tran 0.5n 1250n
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
let woke = -1
let iqw = 1
let pdw = 1
let tx1 = -1
let tx2 = -1
let tx3 = -1
let ty1 = -1
let ty2 = -1
let ty3 = -1
let td1 = -1
let td2 = -1
let td3 = -1
let tr1 = -1
let tr2 = -1
let tr3 = -1
let tpd1 = -1
let tpr1 = -1
let ttap = -1
let tptap = -1
let ttaph = -1
let tptaph = -1
let tv = -1
let tvh = -1

* no output asserts at wake-up, and ENW low clears every RISE
meas tran glitch1 max v(droop1) from=46n to=80n
meas tran glitch2 max v(droop2) from=46n to=80n
meas tran glitch3 max v(droop3) from=46n to=80n
meas tran glitch4 max v(rise1) from=46n to=80n
meas tran glitch5 max v(rise2) from=46n to=80n
meas tran glitch6 max v(rise3) from=46n to=80n
meas tran woke when v(rise3)=half rise=1 from=1200n to=1230n
meas tran held1 max v(rise1) from=1235n to=1250n
meas tran held2 max v(rise2) from=1235n to=1250n
meas tran held3 max v(rise3) from=1235n to=1250n

* slow ramp up: RISE sets, DROOP clears
meas tran rset1 find v(vout) when v(rise1)=half rise=1 from=100n to=520n
meas tran rset2 find v(vout) when v(rise2)=half rise=1 from=100n to=520n
meas tran rset3 find v(vout) when v(rise3)=half rise=1 from=100n to=520n
meas tran dclr1 find v(vout) when v(droop1)=half fall=1 from=100n to=520n
meas tran dclr2 find v(vout) when v(droop2)=half fall=1 from=100n to=520n
meas tran dclr3 find v(vout) when v(droop3)=half fall=1 from=100n to=520n

* slow ramp down: DROOP sets, RISE clears
meas tran dset1 find v(vout) when v(droop1)=half rise=1 from=520n to=940n
meas tran dset2 find v(vout) when v(droop2)=half rise=1 from=520n to=940n
meas tran dset3 find v(vout) when v(droop3)=half rise=1 from=520n to=940n
meas tran rclr1 find v(vout) when v(rise1)=half fall=1 from=520n to=940n
meas tran rclr2 find v(vout) when v(rise2)=half fall=1 from=520n to=940n
meas tran rclr3 find v(vout) when v(rise3)=half fall=1 from=520n to=940n

* currents of the windows, in power-down and at V_OUT = 1.0 V
meas tran iqw avg vsupplyw#branch from=1040n to=1070n
meas tran pdw avg vsupplyw#branch from=1n to=5n

* fast ramp down from 1070 ns
meas tran tx1 when v(vout)=0.95 fall=1 from=1070n to=1100n
meas tran tx2 when v(vout)=0.90 fall=1 from=1070n to=1100n
meas tran tx3 when v(vout)=0.85 fall=1 from=1070n to=1100n
meas tran td1 when v(droop1)=half rise=1 from=1070n to=1100n
meas tran td2 when v(droop2)=half rise=1 from=1070n to=1100n
meas tran td3 when v(droop3)=half rise=1 from=1070n to=1100n
meas tran tpd1 when v(pdroop1)=half rise=1 from=1070n to=1100n

* fast ramp up from 1200 ns
meas tran ty1 when v(vout)=1.05 rise=1 from=1200n to=1230n
meas tran ty2 when v(vout)=1.10 rise=1 from=1200n to=1230n
meas tran ty3 when v(vout)=1.15 rise=1 from=1200n to=1230n
meas tran tr1 when v(rise1)=half rise=1 from=1200n to=1230n
meas tran tr2 when v(rise2)=half rise=1 from=1200n to=1230n
meas tran tr3 when v(rise3)=half rise=1 from=1200n to=1230n
meas tran tpr1 when v(prise1)=half rise=1 from=1200n to=1230n

* tap delay: each tap crossing VREF against V_OUT crossing the tap's own level
meas tran tv when v(vout)=0.955224 fall=1 from=1070n to=1100n
meas tran ttap when v(tapl1)=0.5 fall=1 from=1070n to=1100n
meas tran tptap when v(ptapl1)=0.5 fall=1 from=1070n to=1100n
meas tran tvh when v(vout)=1.049180 rise=1 from=1200n to=1230n
meas tran ttaph when v(taph1)=0.5 rise=1 from=1200n to=1230n
meas tran tptaph when v(ptaph1)=0.5 rise=1 from=1200n to=1230n

let measured = vector(44)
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
let measured[12] = held1 + 1e-3
let measured[13] = woke
let measured[14] = 0.5 - iqw
let measured[15] = tx1
let measured[16] = tx2
let measured[17] = tx3
let measured[18] = ty1
let measured[19] = ty2
let measured[20] = ty3
let measured[21] = td1
let measured[22] = td2
let measured[23] = td3
let measured[24] = tr1
let measured[25] = tr2
let measured[26] = tr3
let measured[27] = tpd1
let measured[28] = tpr1
let measured[29] = tv
let measured[30] = ttap
let measured[31] = tptap
let measured[32] = tvh
let measured[33] = ttaph
let measured[34] = tptaph
let measured[35] = 0.5 - pdw
let measured[36] = held2 + 1e-3
let measured[37] = held3 + 1e-3
let measured[38] = glitch1 + 1e-3
let measured[39] = glitch2 + 1e-3
let measured[40] = glitch3 + 1e-3
let measured[41] = glitch4 + 1e-3
let measured[42] = glitch5 + 1e-3
let measured[43] = glitch6 + 1e-3
if vecmin(measured) < 0
  echo "window bench: a measure failed"
  quit 1
end

* thresholds where each output asserts, against 1.000 V
let droop1_mv = (dset1 - 1)*1000
let droop2_mv = (dset2 - 1)*1000
let droop3_mv = (dset3 - 1)*1000
let rise1_mv = (rset1 - 1)*1000
let rise2_mv = (rset2 - 1)*1000
let rise3_mv = (rset3 - 1)*1000
let errors = vector(6)
let errors[0] = abs(droop1_mv + 50)
let errors[1] = abs(droop2_mv + 100)
let errors[2] = abs(droop3_mv + 150)
let errors[3] = abs(rise1_mv - 50)
let errors[4] = abs(rise2_mv - 100)
let errors[5] = abs(rise3_mv - 150)
let threshold_error_mv = vecmax(errors)

* hysteresis, V_OUT referred
let hyst = vector(6)
let hyst[0] = (dclr1 - dset1)*1000
let hyst[1] = (dclr2 - dset2)*1000
let hyst[2] = (dclr3 - dset3)*1000
let hyst[3] = (rset1 - rclr1)*1000
let hyst[4] = (rset2 - rclr2)*1000
let hyst[5] = (rset3 - rclr3)*1000
let hyst_min_mv = vecmin(hyst)
let hyst_max_mv = vecmax(hyst)

* latency from the design level to the output at half swing, 50 mV/ns
let lat = vector(6)
let lat[0] = (td1 - tx1)*1e9
let lat[1] = (td2 - tx2)*1e9
let lat[2] = (td3 - tx3)*1e9
let lat[3] = (tr1 - ty1)*1e9
let lat[4] = (tr2 - ty2)*1e9
let lat[5] = (tr3 - ty3)*1e9
let droop1_ns = lat[0]
let droop2_ns = lat[1]
let droop3_ns = lat[2]
let rise1_ns = lat[3]
let rise2_ns = lat[4]
let rise3_ns = lat[5]
let latency_ns = vecmax(lat)
let plain_droop1_ns = (tpd1 - tx1)*1e9
let plain_rise1_ns = (tpr1 - ty1)*1e9
let tap_delay_ns = (ttap - tv)*1e9
let plain_tap_delay_ns = (tptap - tv)*1e9
let taph_delay_ns = (ttaph - tvh)*1e9
let plain_taph_delay_ns = (tptaph - tvh)*1e9
let held = vector(3)
let held[0] = held1
let held[1] = held2
let held[2] = held3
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
let pd_na = -pdw*1e9

echo "droop1_mv = $&droop1_mv"
echo "droop2_mv = $&droop2_mv"
echo "droop3_mv = $&droop3_mv"
echo "rise1_mv = $&rise1_mv"
echo "rise2_mv = $&rise2_mv"
echo "rise3_mv = $&rise3_mv"
echo "threshold_error_mv = $&threshold_error_mv"
echo "hyst_min_mv = $&hyst_min_mv"
echo "hyst_max_mv = $&hyst_max_mv"
echo "droop1_ns = $&droop1_ns"
echo "droop2_ns = $&droop2_ns"
echo "droop3_ns = $&droop3_ns"
echo "rise1_ns = $&rise1_ns"
echo "rise2_ns = $&rise2_ns"
echo "rise3_ns = $&rise3_ns"
echo "latency_ns = $&latency_ns"
echo "plain_droop1_ns = $&plain_droop1_ns"
echo "plain_rise1_ns = $&plain_rise1_ns"
echo "tap_delay_ns = $&tap_delay_ns"
echo "plain_tap_delay_ns = $&plain_tap_delay_ns"
echo "taph_delay_ns = $&taph_delay_ns"
echo "plain_taph_delay_ns = $&plain_taph_delay_ns"
echo "disabled_mv = $&disabled_mv"
echo "wake_glitch_mv = $&wake_glitch_mv"
echo "iq_ua = $&iq_ua"
echo "pd_na = $&pd_na"
rusage totcputime
.endc
.end
