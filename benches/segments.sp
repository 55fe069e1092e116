segments: async and bleeder segments driven directly, currents and latencies
.include ../cells/async_array.sp
.include ../cells/bleeder.sp

* strength class, by default the one the controller sets at the corner's supply
.param sel = {vdd < 1.15 ? 0 : (vdd < 1.26 ? 3 : 5)}
vsel0 sel0_source 0 {vdd * (sel - 2 * floor(sel / 2))}
vsel1 sel1_source 0 {vdd * (floor(sel / 2) - 2 * floor(sel / 4))}
vsel2 sel2_source 0 {vdd * floor(sel / 4)}
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k
vclass class 0 {sel}

* supplies, one for each cell and one for the drivers
vsupply_a vin_a_source 0 {vdd}
rsupply_a vin_a_source vin_a 0.1
vsupply_b vin_b_source 0 {vdd}
rsupply_b vin_b_source vin_b 0.1
vdriver vdriver 0 {vdd}

* V_OUT of each cell
* The async side sits at each segment's window level while it fires (0.95, 0.90 and 0.85 V),
* and both sides step between their two measuring levels while latched or held on.
vhold_a hold_a 0 pwl(0 0.95 54n 0.95 55n 0.85 75n 0.85 76n 0.90 88n 0.90 89n 0.95 94n 0.95
+ 95n 0.85 128n 0.85 129n 0.95 134n 0.95 135n 0.85)
rhold_a hold_a vout_a 0.1
vhold_b hold_b 0 pwl(0 1.05 48n 1.05 49n 1.0 54n 1.0 55n 1.05 88n 1.05 89n 1.0 94n 1.0 95n 1.05
+ 128n 1.05 129n 1.0 134n 1.0 135n 1.05)
rhold_b hold_b vout_b 0.1

* schedule
* Segment k of both cells fires at 40k ns (k = 1, 2, 3). HOLDA or CLRB holds it off from 20 to
* 25 ns later, and its window fires again at 30 ns. Segment 3's window also pulses while it is
* held off, 2 ns before the release, to show that the latch stays clear. Every window is high
* with ENW low from 10 to 20 ns, ENW falls again at 154 and 180 ns, and every segment is on
* from 165 to 178 ns.

* controller outputs, flop edges of 100 ps through 1 kOhm
venw enw_source 0 pwl(0n 0 25n 0 25.1n {vdd} 154n {vdd} 154.1n 0 157n 0 157.1n {vdd} 180n {vdd} 180.1n 0 190n 0 190.1n {vdd} 300n {vdd} 300.1n 0)
renw enw_source enw 1k
vholda1 holda1_source 0 pwl(0n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0)
rholda1 holda1_source holda1 1k
vholda2 holda2_source 0 pwl(0n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0)
rholda2 holda2_source holda2 1k
vholda3 holda3_source 0 pwl(0n 0 140n 0 140.1n {vdd} 146n {vdd} 146.1n 0)
rholda3 holda3_source holda3 1k
vclrb1 clrb1_source 0 pwl(0n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 74n 0 74.1n {vdd} 75n {vdd} 75.1n 0)
rclrb1 clrb1_source clrb1 1k
vclrb2 clrb2_source 0 pwl(0n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0 114n 0 114.1n {vdd} 115n {vdd} 115.1n 0)
rclrb2 clrb2_source clrb2 1k
vclrb3 clrb3_source 0 pwl(0n 0 140n 0 140.1n {vdd} 146n {vdd} 146.1n 0)
rclrb3 clrb3_source clrb3 1k

* window outputs
* Each comes from an inverter that gives a 100 ps edge at ss, 0 C (75 ps at tt) into the cell
* and the controller's flop, fed through 1 kOhm.
vdroop1 droop1_source 0 pwl(0n {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd} 165n {vdd} 165.1n 0 178n 0 178.1n {vdd})
rdroop1 droop1_source droop1_b 1k
xdroop1 droop1_b droop1 vdriver 0 inverter wn=0.25u wp=0.65u
vdroop2 droop2_source 0 pwl(0n {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd} 165n {vdd} 165.1n 0 178n 0 178.1n {vdd})
rdroop2 droop2_source droop2_b 1k
xdroop2 droop2_b droop2 vdriver 0 inverter wn=0.25u wp=0.65u
vdroop3 droop3_source 0 pwl(0n {vdd} 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 142n {vdd} 142.1n 0 144n 0 144.1n {vdd} 150n {vdd} 150.1n 0 151n 0 151.1n {vdd} 165n {vdd} 165.1n 0 178n 0 178.1n {vdd})
rdroop3 droop3_source droop3_b 1k
xdroop3 droop3_b droop3 vdriver 0 inverter wn=0.25u wp=0.65u
vrise1 rise1_source 0 pwl(0n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 70n {vdd} 70.1n 0 71n 0 71.1n {vdd} 165n {vdd} 165.1n 0 178n 0 178.1n {vdd})
rrise1 rise1_source rise1_b 1k
xrise1 rise1_b rise1 vdriver 0 inverter wn=0.25u wp=0.65u
vrise2 rise2_source 0 pwl(0n {vdd} 80n {vdd} 80.1n 0 85n 0 85.1n {vdd} 110n {vdd} 110.1n 0 111n 0 111.1n {vdd} 165n {vdd} 165.1n 0 178n 0 178.1n {vdd})
rrise2 rise2_source rise2_b 1k
xrise2 rise2_b rise2 vdriver 0 inverter wn=0.25u wp=0.65u
vrise3 rise3_source 0 pwl(0n {vdd} 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 142n {vdd} 142.1n 0 144n 0 144.1n {vdd} 150n {vdd} 150.1n 0 151n 0 151.1n {vdd} 165n {vdd} 165.1n 0 178n 0 178.1n {vdd})
rrise3 rise3_source rise3_b 1k
xrise3 rise3_b rise3 vdriver 0 inverter wn=0.25u wp=0.65u

* cells under test, controller inputs loaded by 2 fF
xasync droop1 droop2 droop3 holda1 holda2 holda3 enw sel0 sel1 sel2 vin_a vout_a 0
+ async1 async2 async3 async_array
xbleed rise1 rise2 rise3 clrb1 clrb2 clrb3 enw sel0 sel1 sel2 vin_b vout_b 0
+ bleed1 bleed2 bleed3 bleeder
cdroop1 droop1 0 2f
cdroop2 droop2 0 2f
cdroop3 droop3 0 2f
crise1 rise1 0 2f
crise2 rise2 0 2f
crise3 rise3 0 2f
casync1 async1 0 2f
casync2 async2 0 2f
casync3 async3 0 2f
cbleed1 bleed1 0 2f
cbleed2 bleed2 0 2f
cbleed3 bleed3 0 2f

* reference fingers for the enabled widths
* a coarse-unit finger at V_OUT = 0.85 V and a 1 um sink at 1.05 V, both fully on
vreference_p reference_p 0 0.85
xreference_p reference_p 0 vin_a vin_a sg13_lv_pmos w=3u l=0.13u
vreference_n reference_n 0 1.05
xreference_n reference_n vin_b 0 0 sg13_lv_nmos w=1u l=0.13u

* Edges are resolved by the sources' breakpoints and the truncation error, so the step may
* grow to 300 ps between them. A 20 ps limit gave the same latencies within 0.1 ps at tt
* and took about three times as long.
.tran 20p 200n 0 300p
.control
save class vdriver vin_a vin_b droop1 droop2 droop3 rise1 rise2 rise3 holda1 holda2 holda3 clrb1 clrb2 clrb3
save vsupply_a#branch vsupply_b#branch vhold_a#branch vhold_b#branch vreference_p#branch vreference_n#branch
save xasync.gate1 xasync.g1_6 xasync.g1_5 xasync.g1_4 xasync.g1_4h xasync.g1_3 xasync.g1_2 xasync.g1_2h xasync.g1_1 xasync.g1_1h xasync.g1_0 xasync.gate2 xasync.g2_6 xasync.g2_5 xasync.g2_4 xasync.g2_3 xasync.g2_2 xasync.g2_1 xasync.g2_0 xasync.g3_7 xasync.g3_6 xasync.g3_5 xasync.g3_4 xasync.g3_3 xasync.g3_2 xasync.g3_1 xasync.g3_0
save xbleed.xg1_7.gate xbleed.xg1_6.gate xbleed.xg1_5.gate xbleed.xg1_4.gate xbleed.xg1_3.gate xbleed.xg1_2.gate xbleed.xg1_1.gate xbleed.xg1_0.gate xbleed.xg2_7.gate xbleed.xg2_6.gate xbleed.xg2_5.gate xbleed.xg2_4.gate xbleed.xg2_3.gate xbleed.xg2_2.gate xbleed.xg2_1.gate xbleed.xg2_0.gate xbleed.xg3_7.gate xbleed.xg3_6.gate xbleed.xg3_5.gate xbleed.xg3_4.gate xbleed.xg3_3.gate xbleed.xg3_2.gate xbleed.xg3_1.gate xbleed.xg3_0.gate
run
wrdata segments_waves.txt i(vhold_a) i(vhold_b) v(droop1) v(droop2) v(droop3) v(rise1) v(rise2) v(rise3) v(holda1) v(holda2) v(holda3) v(clrb1) v(clrb2) v(clrb3) v(xasync.gate1) v(xasync.g3_0)

* set sentinels first, because a failed measure keeps the old value
let a1_level = -1e9
let a1_095 = -1e9
let a1_085 = -1e9
let p1_085 = -1e9
let a1_droop = -1e9
let a1_half = -1e9
let a1_hold = -1e9
let a1_holdoff = -1e9
let a1_resumed = -1e9
let a1_release = -1e9
let a1_releaseoff = -1e9
let a2_level = -1e9
let a2_095 = -1e9
let a2_085 = -1e9
let p2_085 = -1e9
let a2_droop = -1e9
let a2_half = -1e9
let a2_hold = -1e9
let a2_holdoff = -1e9
let a2_resumed = -1e9
let a2_release = -1e9
let a2_releaseoff = -1e9
let a3_level = -1e9
let a3_095 = -1e9
let a3_085 = -1e9
let p3_085 = -1e9
let a3_droop = -1e9
let a3_half = -1e9
let a3_hold = -1e9
let a3_holdoff = -1e9
let a3_cleared = -1e9
let a3_latched = -1e9
let a3_enw_cleared = -1e9
let b1_level = -1e9
let b1_100 = -1e9
let b1_105 = -1e9
let n1_105 = -1e9
let b1_rise = -1e9
let b1_half = -1e9
let b1_clear = -1e9
let b1_clearoff = -1e9
let b1_cleared = -1e9
let b1_latched = -1e9
let b2_level = -1e9
let b2_100 = -1e9
let b2_105 = -1e9
let n2_105 = -1e9
let b2_rise = -1e9
let b2_half = -1e9
let b2_clear = -1e9
let b2_clearoff = -1e9
let b2_cleared = -1e9
let b2_latched = -1e9
let b3_level = -1e9
let b3_100 = -1e9
let b3_105 = -1e9
let n3_105 = -1e9
let b3_rise = -1e9
let b3_half = -1e9
let b3_clear = -1e9
let b3_clearoff = -1e9
let b3_cleared = -1e9
let b3_latched = -1e9
let b3_enw_cleared = -1e9
let a_total = -1e9
let b_total = -1e9
let a_down = -1e9
let b_down = -1e9
let a_idle = -1e9
let b_idle = -1e9
let vin_down = -1e9
let la0 = -1e9
let lb0 = -1e9
let la1 = -1e9
let lb1 = -1e9
let la2 = -1e9
let lb2 = -1e9
let la3 = -1e9
let lb3 = -1e9
let la4 = -1e9
let lb4 = -1e9
let la5 = -1e9
let lb5 = -1e9
let la6 = -1e9
let lb6 = -1e9
let la7 = -1e9
let lb7 = -1e9
let la8 = -1e9
let lb8 = -1e9
let tail_a = -1e9
let tail_b = -1e9
let droop_start = -1e9
let droop_end = -1e9
let pg0 = -1e9
let pgl0 = -1e9
let pg1 = -1e9
let pgl1 = -1e9
let pg2 = -1e9
let pgl2 = -1e9
let pg3 = -1e9
let pgl3 = -1e9
let pg4 = -1e9
let pgl4 = -1e9
let pg5 = -1e9
let pgl5 = -1e9
let pg6 = -1e9
let pgl6 = -1e9
let pg7 = -1e9
let pgl7 = -1e9
let pg8 = -1e9
let pgl8 = -1e9
let pg9 = -1e9
let pgl9 = -1e9
let pg10 = -1e9
let pgl10 = -1e9
let pg11 = -1e9
let pgl11 = -1e9
let pg12 = -1e9
let pgl12 = -1e9
let pg13 = -1e9
let pgl13 = -1e9
let pg14 = -1e9
let pgl14 = -1e9
let pg15 = -1e9
let pgl15 = -1e9
let pg16 = -1e9
let pgl16 = -1e9
let pg17 = -1e9
let pgl17 = -1e9
let pg18 = -1e9
let pgl18 = -1e9
let pg19 = -1e9
let pgl19 = -1e9
let pg20 = -1e9
let pgl20 = -1e9
let pg21 = -1e9
let pgl21 = -1e9
let pg22 = -1e9
let pgl22 = -1e9
let pg23 = -1e9
let pgl23 = -1e9
let pg24 = -1e9
let pgl24 = -1e9
let pg25 = -1e9
let pgl25 = -1e9
let pg26 = -1e9
let pgl26 = -1e9
let sg0 = -1e9
let sgl0 = -1e9
let sg1 = -1e9
let sgl1 = -1e9
let sg2 = -1e9
let sgl2 = -1e9
let sg3 = -1e9
let sgl3 = -1e9
let sg4 = -1e9
let sgl4 = -1e9
let sg5 = -1e9
let sgl5 = -1e9
let sg6 = -1e9
let sgl6 = -1e9
let sg7 = -1e9
let sgl7 = -1e9
let sg8 = -1e9
let sgl8 = -1e9
let sg9 = -1e9
let sgl9 = -1e9
let sg10 = -1e9
let sgl10 = -1e9
let sg11 = -1e9
let sgl11 = -1e9
let sg12 = -1e9
let sgl12 = -1e9
let sg13 = -1e9
let sgl13 = -1e9
let sg14 = -1e9
let sgl14 = -1e9
let sg15 = -1e9
let sgl15 = -1e9
let sg16 = -1e9
let sgl16 = -1e9
let sg17 = -1e9
let sgl17 = -1e9
let sg18 = -1e9
let sgl18 = -1e9
let sg19 = -1e9
let sgl19 = -1e9
let sg20 = -1e9
let sgl20 = -1e9
let sg21 = -1e9
let sgl21 = -1e9
let sg22 = -1e9
let sgl22 = -1e9
let sg23 = -1e9
let sgl23 = -1e9

* currents and levels
let half = mean(v(vdriver)) / 2
let ia = i(vhold_a)
let ib = -i(vhold_b)
let ip = i(vreference_p)
let in = -i(vreference_n)
let logic_a = -i(vsupply_a) - ia - ip
let logic_b = -i(vsupply_b)

* async segment 1
let droop1_level = v(droop1) - half
let hold1_level = v(holda1) - half
meas tran a1_level avg ia from=45n to=48n
meas tran a1_095 avg ia from=52n to=54n
meas tran a1_085 avg ia from=58n to=60n
meas tran p1_085 avg ip from=58n to=60n
let a1_on = ia - a1_level / 2
let a1_off = ia - a1_085 / 2
meas tran a1_droop when droop1_level=0 rise=1 from=39n to=42n
meas tran a1_half when a1_on=0 rise=1 from=40n to=45n
meas tran a1_hold when hold1_level=0 rise=1 from=59n to=61n
meas tran a1_holdoff when a1_off=0 fall=1 from=60n to=64n
meas tran a1_resumed avg ia from=67n to=69n
meas tran a1_release when droop1_level=0 fall=1 from=69n to=71n
meas tran a1_releaseoff when a1_off=0 fall=1 from=70n to=74n

* async segment 2
let droop2_level = v(droop2) - half
let hold2_level = v(holda2) - half
meas tran a2_level avg ia from=85n to=88n
meas tran a2_095 avg ia from=92n to=94n
meas tran a2_085 avg ia from=98n to=100n
meas tran p2_085 avg ip from=98n to=100n
let a2_on = ia - a2_level / 2
let a2_off = ia - a2_085 / 2
meas tran a2_droop when droop2_level=0 rise=1 from=79n to=82n
meas tran a2_half when a2_on=0 rise=1 from=80n to=85n
meas tran a2_hold when hold2_level=0 rise=1 from=99n to=101n
meas tran a2_holdoff when a2_off=0 fall=1 from=100n to=104n
meas tran a2_resumed avg ia from=107n to=109n
meas tran a2_release when droop2_level=0 fall=1 from=109n to=111n
meas tran a2_releaseoff when a2_off=0 fall=1 from=110n to=114n

* async segment 3
let droop3_level = v(droop3) - half
let hold3_level = v(holda3) - half
meas tran a3_level avg ia from=125n to=128n
meas tran a3_095 avg ia from=132n to=134n
meas tran a3_085 avg ia from=138n to=140n
meas tran p3_085 avg ip from=138n to=140n
let a3_on = ia - a3_level / 2
let a3_off = ia - a3_085 / 2
meas tran a3_droop when droop3_level=0 rise=1 from=119n to=122n
meas tran a3_half when a3_on=0 rise=1 from=120n to=125n
meas tran a3_hold when hold3_level=0 rise=1 from=139n to=141n
meas tran a3_holdoff when a3_off=0 fall=1 from=140n to=144n
meas tran a3_cleared avg ia from=148.5n to=149.8n
meas tran a3_latched avg ia from=152n to=153.5n
meas tran a3_enw_cleared avg ia from=159n to=160n

* bleeder segment 1
let rise1_level = v(rise1) - half
let clear1_level = v(clrb1) - half
meas tran b1_level avg ib from=45n to=48n
meas tran b1_100 avg ib from=52n to=54n
meas tran b1_105 avg ib from=58n to=60n
meas tran n1_105 avg in from=58n to=60n
let b1_on = ib - b1_level / 2
let b1_off = ib - b1_105 / 2
meas tran b1_rise when rise1_level=0 rise=1 from=39n to=42n
meas tran b1_half when b1_on=0 rise=1 from=40n to=45n
meas tran b1_clear when clear1_level=0 rise=1 from=59n to=61n
meas tran b1_clearoff when b1_off=0 fall=1 from=60n to=64n
meas tran b1_cleared avg ib from=67.5n to=69.0n
meas tran b1_latched avg ib from=72n to=73.5n

* bleeder segment 2
let rise2_level = v(rise2) - half
let clear2_level = v(clrb2) - half
meas tran b2_level avg ib from=85n to=88n
meas tran b2_100 avg ib from=92n to=94n
meas tran b2_105 avg ib from=98n to=100n
meas tran n2_105 avg in from=98n to=100n
let b2_on = ib - b2_level / 2
let b2_off = ib - b2_105 / 2
meas tran b2_rise when rise2_level=0 rise=1 from=79n to=82n
meas tran b2_half when b2_on=0 rise=1 from=80n to=85n
meas tran b2_clear when clear2_level=0 rise=1 from=99n to=101n
meas tran b2_clearoff when b2_off=0 fall=1 from=100n to=104n
meas tran b2_cleared avg ib from=107.5n to=109.0n
meas tran b2_latched avg ib from=112n to=113.5n

* bleeder segment 3
let rise3_level = v(rise3) - half
let clear3_level = v(clrb3) - half
meas tran b3_level avg ib from=125n to=128n
meas tran b3_100 avg ib from=132n to=134n
meas tran b3_105 avg ib from=138n to=140n
meas tran n3_105 avg in from=138n to=140n
let b3_on = ib - b3_level / 2
let b3_off = ib - b3_105 / 2
meas tran b3_rise when rise3_level=0 rise=1 from=119n to=122n
meas tran b3_half when b3_on=0 rise=1 from=120n to=125n
meas tran b3_clear when clear3_level=0 rise=1 from=139n to=141n
meas tran b3_clearoff when b3_off=0 fall=1 from=140n to=144n
meas tran b3_cleared avg ib from=148.5n to=149.8n
meas tran b3_latched avg ib from=152n to=153.5n
meas tran b3_enw_cleared avg ib from=159n to=160n

* every segment at once
meas tran a_total avg ia from=172n to=176n
meas tran b_total avg ib from=172n to=176n

* power-down, with DROOP and RISE asserted from 10 to 20 ns, and idle
meas tran a_down avg ia from=15n to=20n
meas tran b_down avg ib from=15n to=20n
meas tran a_idle avg ia from=195n to=200n
meas tran b_idle avg ib from=195n to=200n
meas tran vin_down min v(vin_a) from=15n to=20n
* static current of the logic in settled states
let logic = vector(18)
meas tran la0 avg logic_a from=5n to=10n
meas tran lb0 avg logic_b from=5n to=10n
let logic[0] = abs(la0)
let logic[1] = abs(lb0)
meas tran la1 avg logic_a from=15n to=20n
meas tran lb1 avg logic_b from=15n to=20n
let logic[2] = abs(la1)
let logic[3] = abs(lb1)
meas tran la2 avg logic_a from=30n to=38n
meas tran lb2 avg logic_b from=30n to=38n
let logic[4] = abs(la2)
let logic[5] = abs(lb2)
meas tran la3 avg logic_a from=46n to=48n
meas tran lb3 avg logic_b from=46n to=48n
let logic[6] = abs(la3)
let logic[7] = abs(lb3)
meas tran la4 avg logic_a from=66n to=69n
meas tran lb4 avg logic_b from=66n to=69n
let logic[8] = abs(la4)
let logic[9] = abs(lb4)
meas tran la5 avg logic_a from=132n to=134n
meas tran lb5 avg logic_b from=132n to=134n
let logic[10] = abs(la5)
let logic[11] = abs(lb5)
meas tran la6 avg logic_a from=148.5n to=149.8n
meas tran lb6 avg logic_b from=148.5n to=149.8n
let logic[12] = abs(la6)
let logic[13] = abs(lb6)
meas tran la7 avg logic_a from=172n to=176n
meas tran lb7 avg logic_b from=172n to=176n
let logic[14] = abs(la7)
let logic[15] = abs(lb7)
meas tran la8 avg logic_a from=195n to=200n
meas tran lb8 avg logic_b from=195n to=200n
let logic[16] = abs(la8)
let logic[17] = abs(lb8)
meas tran tail_a avg logic_a from=185n to=190n
meas tran tail_b avg logic_b from=185n to=190n
let droop1_10 = v(droop1) - mean(v(vdriver)) * 0.1
let droop1_90 = v(droop1) - mean(v(vdriver)) * 0.9
meas tran droop_start when droop1_10=0 rise=1 from=39n to=42n
meas tran droop_end when droop1_90=0 rise=1 from=39n to=42n

* pass gates at VIN and sink gates at VSS while ENW is low
meas tran pg0 min v(xasync.gate1) from=15n to=20n
meas tran pgl0 min v(xasync.gate1) from=185n to=190n
meas tran pg1 min v(xasync.g1_6) from=15n to=20n
meas tran pgl1 min v(xasync.g1_6) from=185n to=190n
meas tran pg2 min v(xasync.g1_5) from=15n to=20n
meas tran pgl2 min v(xasync.g1_5) from=185n to=190n
meas tran pg3 min v(xasync.g1_4) from=15n to=20n
meas tran pgl3 min v(xasync.g1_4) from=185n to=190n
meas tran pg4 min v(xasync.g1_4h) from=15n to=20n
meas tran pgl4 min v(xasync.g1_4h) from=185n to=190n
meas tran pg5 min v(xasync.g1_3) from=15n to=20n
meas tran pgl5 min v(xasync.g1_3) from=185n to=190n
meas tran pg6 min v(xasync.g1_2) from=15n to=20n
meas tran pgl6 min v(xasync.g1_2) from=185n to=190n
meas tran pg7 min v(xasync.g1_1) from=15n to=20n
meas tran pgl7 min v(xasync.g1_1) from=185n to=190n
meas tran pg8 min v(xasync.g1_0) from=15n to=20n
meas tran pgl8 min v(xasync.g1_0) from=185n to=190n
meas tran pg9 min v(xasync.gate2) from=15n to=20n
meas tran pgl9 min v(xasync.gate2) from=185n to=190n
meas tran pg10 min v(xasync.g2_6) from=15n to=20n
meas tran pgl10 min v(xasync.g2_6) from=185n to=190n
meas tran pg11 min v(xasync.g2_5) from=15n to=20n
meas tran pgl11 min v(xasync.g2_5) from=185n to=190n
meas tran pg12 min v(xasync.g2_4) from=15n to=20n
meas tran pgl12 min v(xasync.g2_4) from=185n to=190n
meas tran pg13 min v(xasync.g2_3) from=15n to=20n
meas tran pgl13 min v(xasync.g2_3) from=185n to=190n
meas tran pg14 min v(xasync.g2_2) from=15n to=20n
meas tran pgl14 min v(xasync.g2_2) from=185n to=190n
meas tran pg15 min v(xasync.g2_1) from=15n to=20n
meas tran pgl15 min v(xasync.g2_1) from=185n to=190n
meas tran pg16 min v(xasync.g2_0) from=15n to=20n
meas tran pgl16 min v(xasync.g2_0) from=185n to=190n
meas tran pg17 min v(xasync.g3_7) from=15n to=20n
meas tran pgl17 min v(xasync.g3_7) from=185n to=190n
meas tran pg18 min v(xasync.g3_6) from=15n to=20n
meas tran pgl18 min v(xasync.g3_6) from=185n to=190n
meas tran pg19 min v(xasync.g3_5) from=15n to=20n
meas tran pgl19 min v(xasync.g3_5) from=185n to=190n
meas tran pg20 min v(xasync.g3_4) from=15n to=20n
meas tran pgl20 min v(xasync.g3_4) from=185n to=190n
meas tran pg21 min v(xasync.g3_3) from=15n to=20n
meas tran pgl21 min v(xasync.g3_3) from=185n to=190n
meas tran pg22 min v(xasync.g3_2) from=15n to=20n
meas tran pgl22 min v(xasync.g3_2) from=185n to=190n
meas tran pg23 min v(xasync.g3_1) from=15n to=20n
meas tran pgl23 min v(xasync.g3_1) from=185n to=190n
meas tran pg24 min v(xasync.g3_0) from=15n to=20n
meas tran pgl24 min v(xasync.g3_0) from=185n to=190n
meas tran pg25 min v(xasync.g1_2h) from=15n to=20n
meas tran pgl25 min v(xasync.g1_2h) from=185n to=190n
meas tran pg26 min v(xasync.g1_1h) from=15n to=20n
meas tran pgl26 min v(xasync.g1_1h) from=185n to=190n
meas tran sg0 max v(xbleed.xg1_7.gate) from=15n to=20n
meas tran sgl0 max v(xbleed.xg1_7.gate) from=185n to=190n
meas tran sg1 max v(xbleed.xg1_6.gate) from=15n to=20n
meas tran sgl1 max v(xbleed.xg1_6.gate) from=185n to=190n
meas tran sg2 max v(xbleed.xg1_5.gate) from=15n to=20n
meas tran sgl2 max v(xbleed.xg1_5.gate) from=185n to=190n
meas tran sg3 max v(xbleed.xg1_4.gate) from=15n to=20n
meas tran sgl3 max v(xbleed.xg1_4.gate) from=185n to=190n
meas tran sg4 max v(xbleed.xg1_3.gate) from=15n to=20n
meas tran sgl4 max v(xbleed.xg1_3.gate) from=185n to=190n
meas tran sg5 max v(xbleed.xg1_2.gate) from=15n to=20n
meas tran sgl5 max v(xbleed.xg1_2.gate) from=185n to=190n
meas tran sg6 max v(xbleed.xg1_1.gate) from=15n to=20n
meas tran sgl6 max v(xbleed.xg1_1.gate) from=185n to=190n
meas tran sg7 max v(xbleed.xg1_0.gate) from=15n to=20n
meas tran sgl7 max v(xbleed.xg1_0.gate) from=185n to=190n
meas tran sg8 max v(xbleed.xg2_7.gate) from=15n to=20n
meas tran sgl8 max v(xbleed.xg2_7.gate) from=185n to=190n
meas tran sg9 max v(xbleed.xg2_6.gate) from=15n to=20n
meas tran sgl9 max v(xbleed.xg2_6.gate) from=185n to=190n
meas tran sg10 max v(xbleed.xg2_5.gate) from=15n to=20n
meas tran sgl10 max v(xbleed.xg2_5.gate) from=185n to=190n
meas tran sg11 max v(xbleed.xg2_4.gate) from=15n to=20n
meas tran sgl11 max v(xbleed.xg2_4.gate) from=185n to=190n
meas tran sg12 max v(xbleed.xg2_3.gate) from=15n to=20n
meas tran sgl12 max v(xbleed.xg2_3.gate) from=185n to=190n
meas tran sg13 max v(xbleed.xg2_2.gate) from=15n to=20n
meas tran sgl13 max v(xbleed.xg2_2.gate) from=185n to=190n
meas tran sg14 max v(xbleed.xg2_1.gate) from=15n to=20n
meas tran sgl14 max v(xbleed.xg2_1.gate) from=185n to=190n
meas tran sg15 max v(xbleed.xg2_0.gate) from=15n to=20n
meas tran sgl15 max v(xbleed.xg2_0.gate) from=185n to=190n
meas tran sg16 max v(xbleed.xg3_7.gate) from=15n to=20n
meas tran sgl16 max v(xbleed.xg3_7.gate) from=185n to=190n
meas tran sg17 max v(xbleed.xg3_6.gate) from=15n to=20n
meas tran sgl17 max v(xbleed.xg3_6.gate) from=185n to=190n
meas tran sg18 max v(xbleed.xg3_5.gate) from=15n to=20n
meas tran sgl18 max v(xbleed.xg3_5.gate) from=185n to=190n
meas tran sg19 max v(xbleed.xg3_4.gate) from=15n to=20n
meas tran sgl19 max v(xbleed.xg3_4.gate) from=185n to=190n
meas tran sg20 max v(xbleed.xg3_3.gate) from=15n to=20n
meas tran sgl20 max v(xbleed.xg3_3.gate) from=185n to=190n
meas tran sg21 max v(xbleed.xg3_2.gate) from=15n to=20n
meas tran sgl21 max v(xbleed.xg3_2.gate) from=185n to=190n
meas tran sg22 max v(xbleed.xg3_1.gate) from=15n to=20n
meas tran sgl22 max v(xbleed.xg3_1.gate) from=185n to=190n
meas tran sg23 max v(xbleed.xg3_0.gate) from=15n to=20n
meas tran sgl23 max v(xbleed.xg3_0.gate) from=185n to=190n
let pass_low = vector(54)
let pass_low[0] = pg0
let pass_low[1] = pgl0
let pass_low[2] = pg1
let pass_low[3] = pgl1
let pass_low[4] = pg2
let pass_low[5] = pgl2
let pass_low[6] = pg3
let pass_low[7] = pgl3
let pass_low[8] = pg4
let pass_low[9] = pgl4
let pass_low[10] = pg5
let pass_low[11] = pgl5
let pass_low[12] = pg6
let pass_low[13] = pgl6
let pass_low[14] = pg7
let pass_low[15] = pgl7
let pass_low[16] = pg8
let pass_low[17] = pgl8
let pass_low[18] = pg9
let pass_low[19] = pgl9
let pass_low[20] = pg10
let pass_low[21] = pgl10
let pass_low[22] = pg11
let pass_low[23] = pgl11
let pass_low[24] = pg12
let pass_low[25] = pgl12
let pass_low[26] = pg13
let pass_low[27] = pgl13
let pass_low[28] = pg14
let pass_low[29] = pgl14
let pass_low[30] = pg15
let pass_low[31] = pgl15
let pass_low[32] = pg16
let pass_low[33] = pgl16
let pass_low[34] = pg17
let pass_low[35] = pgl17
let pass_low[36] = pg18
let pass_low[37] = pgl18
let pass_low[38] = pg19
let pass_low[39] = pgl19
let pass_low[40] = pg20
let pass_low[41] = pgl20
let pass_low[42] = pg21
let pass_low[43] = pgl21
let pass_low[44] = pg22
let pass_low[45] = pgl22
let pass_low[46] = pg23
let pass_low[47] = pgl23
let pass_low[48] = pg24
let pass_low[49] = pgl24
let pass_low[50] = pg25
let pass_low[51] = pgl25
let pass_low[52] = pg26
let pass_low[53] = pgl26
let sink_high = vector(48)
let sink_high[0] = sg0
let sink_high[1] = sgl0
let sink_high[2] = sg1
let sink_high[3] = sgl1
let sink_high[4] = sg2
let sink_high[5] = sgl2
let sink_high[6] = sg3
let sink_high[7] = sgl3
let sink_high[8] = sg4
let sink_high[9] = sgl4
let sink_high[10] = sg5
let sink_high[11] = sgl5
let sink_high[12] = sg6
let sink_high[13] = sgl6
let sink_high[14] = sg7
let sink_high[15] = sgl7
let sink_high[16] = sg8
let sink_high[17] = sgl8
let sink_high[18] = sg9
let sink_high[19] = sgl9
let sink_high[20] = sg10
let sink_high[21] = sgl10
let sink_high[22] = sg11
let sink_high[23] = sgl11
let sink_high[24] = sg12
let sink_high[25] = sgl12
let sink_high[26] = sg13
let sink_high[27] = sgl13
let sink_high[28] = sg14
let sink_high[29] = sgl14
let sink_high[30] = sg15
let sink_high[31] = sgl15
let sink_high[32] = sg16
let sink_high[33] = sgl16
let sink_high[34] = sg17
let sink_high[35] = sgl17
let sink_high[36] = sg18
let sink_high[37] = sgl18
let sink_high[38] = sg19
let sink_high[39] = sgl19
let sink_high[40] = sg20
let sink_high[41] = sgl20
let sink_high[42] = sg21
let sink_high[43] = sgl21
let sink_high[44] = sg22
let sink_high[45] = sgl22
let sink_high[46] = sg23
let sink_high[47] = sgl23

let measured = vector(195)
let measured[0] = a1_level
let measured[1] = a1_095
let measured[2] = a1_085
let measured[3] = p1_085
let measured[4] = a1_droop
let measured[5] = a1_half
let measured[6] = a1_hold
let measured[7] = a1_holdoff
let measured[8] = a1_resumed
let measured[9] = a1_release
let measured[10] = a1_releaseoff
let measured[11] = a2_level
let measured[12] = a2_095
let measured[13] = a2_085
let measured[14] = p2_085
let measured[15] = a2_droop
let measured[16] = a2_half
let measured[17] = a2_hold
let measured[18] = a2_holdoff
let measured[19] = a2_resumed
let measured[20] = a2_release
let measured[21] = a2_releaseoff
let measured[22] = a3_level
let measured[23] = a3_095
let measured[24] = a3_085
let measured[25] = p3_085
let measured[26] = a3_droop
let measured[27] = a3_half
let measured[28] = a3_hold
let measured[29] = a3_holdoff
let measured[30] = a3_cleared
let measured[31] = a3_latched
let measured[32] = a3_enw_cleared
let measured[33] = b1_level
let measured[34] = b1_100
let measured[35] = b1_105
let measured[36] = n1_105
let measured[37] = b1_rise
let measured[38] = b1_half
let measured[39] = b1_clear
let measured[40] = b1_clearoff
let measured[41] = b1_cleared
let measured[42] = b1_latched
let measured[43] = b2_level
let measured[44] = b2_100
let measured[45] = b2_105
let measured[46] = n2_105
let measured[47] = b2_rise
let measured[48] = b2_half
let measured[49] = b2_clear
let measured[50] = b2_clearoff
let measured[51] = b2_cleared
let measured[52] = b2_latched
let measured[53] = b3_level
let measured[54] = b3_100
let measured[55] = b3_105
let measured[56] = n3_105
let measured[57] = b3_rise
let measured[58] = b3_half
let measured[59] = b3_clear
let measured[60] = b3_clearoff
let measured[61] = b3_cleared
let measured[62] = b3_latched
let measured[63] = b3_enw_cleared
let measured[64] = a_total
let measured[65] = b_total
let measured[66] = a_down
let measured[67] = b_down
let measured[68] = a_idle
let measured[69] = b_idle
let measured[70] = vin_down
let measured[71] = la0
let measured[72] = lb0
let measured[73] = la1
let measured[74] = lb1
let measured[75] = la2
let measured[76] = lb2
let measured[77] = la3
let measured[78] = lb3
let measured[79] = la4
let measured[80] = lb4
let measured[81] = la5
let measured[82] = lb5
let measured[83] = la6
let measured[84] = lb6
let measured[85] = la7
let measured[86] = lb7
let measured[87] = la8
let measured[88] = lb8
let measured[89] = tail_a
let measured[90] = tail_b
let measured[91] = droop_start
let measured[92] = droop_end
let measured[93] = pg0
let measured[94] = pgl0
let measured[95] = pg1
let measured[96] = pgl1
let measured[97] = pg2
let measured[98] = pgl2
let measured[99] = pg3
let measured[100] = pgl3
let measured[101] = pg4
let measured[102] = pgl4
let measured[103] = pg5
let measured[104] = pgl5
let measured[105] = pg6
let measured[106] = pgl6
let measured[107] = pg7
let measured[108] = pgl7
let measured[109] = pg8
let measured[110] = pgl8
let measured[111] = pg9
let measured[112] = pgl9
let measured[113] = pg10
let measured[114] = pgl10
let measured[115] = pg11
let measured[116] = pgl11
let measured[117] = pg12
let measured[118] = pgl12
let measured[119] = pg13
let measured[120] = pgl13
let measured[121] = pg14
let measured[122] = pgl14
let measured[123] = pg15
let measured[124] = pgl15
let measured[125] = pg16
let measured[126] = pgl16
let measured[127] = pg17
let measured[128] = pgl17
let measured[129] = pg18
let measured[130] = pgl18
let measured[131] = pg19
let measured[132] = pgl19
let measured[133] = pg20
let measured[134] = pgl20
let measured[135] = pg21
let measured[136] = pgl21
let measured[137] = pg22
let measured[138] = pgl22
let measured[139] = pg23
let measured[140] = pgl23
let measured[141] = pg24
let measured[142] = pgl24
let measured[143] = sg0
let measured[144] = sgl0
let measured[145] = sg1
let measured[146] = sgl1
let measured[147] = sg2
let measured[148] = sgl2
let measured[149] = sg3
let measured[150] = sgl3
let measured[151] = sg4
let measured[152] = sgl4
let measured[153] = sg5
let measured[154] = sgl5
let measured[155] = sg6
let measured[156] = sgl6
let measured[157] = sg7
let measured[158] = sgl7
let measured[159] = sg8
let measured[160] = sgl8
let measured[161] = sg9
let measured[162] = sgl9
let measured[163] = sg10
let measured[164] = sgl10
let measured[165] = sg11
let measured[166] = sgl11
let measured[167] = sg12
let measured[168] = sgl12
let measured[169] = sg13
let measured[170] = sgl13
let measured[171] = sg14
let measured[172] = sgl14
let measured[173] = sg15
let measured[174] = sgl15
let measured[175] = sg16
let measured[176] = sgl16
let measured[177] = sg17
let measured[178] = sgl17
let measured[179] = sg18
let measured[180] = sgl18
let measured[181] = sg19
let measured[182] = sgl19
let measured[183] = sg20
let measured[184] = sgl20
let measured[185] = sg21
let measured[186] = sgl21
let measured[187] = sg22
let measured[188] = sgl22
let measured[189] = sg23
let measured[190] = sgl23
let measured[191] = pg25
let measured[192] = pgl25
let measured[193] = pg26
let measured[194] = pgl26
if vecmin(measured) lt -1e8
  echo "segments bench: a measure failed"
  quit 1
end

* figures
let sel = mean(v(class))
echo "sel = $&sel"
let async1_ma_085 = a1_085 * 1000
let async1_ma_095 = a1_095 * 1000
let async1_width_um = 3 * a1_085 / p1_085
let async1_delay_ns = (a1_half - a1_droop) * 1e9
let async1_hold_ns = (a1_holdoff - a1_hold) * 1e9
echo "async1_ma_085 = $&async1_ma_085"
echo "async1_ma_095 = $&async1_ma_095"
echo "async1_width_um = $&async1_width_um"
echo "async1_delay_ns = $&async1_delay_ns"
echo "async1_hold_ns = $&async1_hold_ns"
let async1_release_ns = (a1_releaseoff - a1_release) * 1e9
let async1_resumed_ma = a1_resumed * 1000
echo "async1_release_ns = $&async1_release_ns"
echo "async1_resumed_ma = $&async1_resumed_ma"
let async2_ma_085 = a2_085 * 1000
let async2_ma_095 = a2_095 * 1000
let async2_width_um = 3 * a2_085 / p2_085
let async2_delay_ns = (a2_half - a2_droop) * 1e9
let async2_hold_ns = (a2_holdoff - a2_hold) * 1e9
echo "async2_ma_085 = $&async2_ma_085"
echo "async2_ma_095 = $&async2_ma_095"
echo "async2_width_um = $&async2_width_um"
echo "async2_delay_ns = $&async2_delay_ns"
echo "async2_hold_ns = $&async2_hold_ns"
let async2_release_ns = (a2_releaseoff - a2_release) * 1e9
let async2_resumed_ma = a2_resumed * 1000
echo "async2_release_ns = $&async2_release_ns"
echo "async2_resumed_ma = $&async2_resumed_ma"
let async3_ma_085 = a3_085 * 1000
let async3_ma_095 = a3_095 * 1000
let async3_width_um = 3 * a3_085 / p3_085
let async3_delay_ns = (a3_half - a3_droop) * 1e9
let async3_hold_ns = (a3_holdoff - a3_hold) * 1e9
echo "async3_ma_085 = $&async3_ma_085"
echo "async3_ma_095 = $&async3_ma_095"
echo "async3_width_um = $&async3_width_um"
echo "async3_delay_ns = $&async3_delay_ns"
echo "async3_hold_ns = $&async3_hold_ns"
let async3_latched_ma = a3_latched * 1000
let async3_cleared_ua = max(abs(a3_cleared), abs(a3_enw_cleared)) * 1e6
echo "async3_latched_ma = $&async3_latched_ma"
echo "async3_cleared_ua = $&async3_cleared_ua"
let async_total_ma = a_total * 1000
echo "async_total_ma = $&async_total_ma"
let bleed1_ma_100 = b1_100 * 1000
let bleed1_ma_105 = b1_105 * 1000
let bleed1_width_um = b1_105 / n1_105
let bleed1_delay_ns = (b1_half - b1_rise) * 1e9
let bleed1_clear_ns = (b1_clearoff - b1_clear) * 1e9
let bleed1_latched_ma = b1_latched * 1000
echo "bleed1_ma_100 = $&bleed1_ma_100"
echo "bleed1_ma_105 = $&bleed1_ma_105"
echo "bleed1_width_um = $&bleed1_width_um"
echo "bleed1_delay_ns = $&bleed1_delay_ns"
echo "bleed1_clear_ns = $&bleed1_clear_ns"
echo "bleed1_latched_ma = $&bleed1_latched_ma"
let bleed2_ma_100 = b2_100 * 1000
let bleed2_ma_105 = b2_105 * 1000
let bleed2_width_um = b2_105 / n2_105
let bleed2_delay_ns = (b2_half - b2_rise) * 1e9
let bleed2_clear_ns = (b2_clearoff - b2_clear) * 1e9
let bleed2_latched_ma = b2_latched * 1000
echo "bleed2_ma_100 = $&bleed2_ma_100"
echo "bleed2_ma_105 = $&bleed2_ma_105"
echo "bleed2_width_um = $&bleed2_width_um"
echo "bleed2_delay_ns = $&bleed2_delay_ns"
echo "bleed2_clear_ns = $&bleed2_clear_ns"
echo "bleed2_latched_ma = $&bleed2_latched_ma"
let bleed3_ma_100 = b3_100 * 1000
let bleed3_ma_105 = b3_105 * 1000
let bleed3_width_um = b3_105 / n3_105
let bleed3_delay_ns = (b3_half - b3_rise) * 1e9
let bleed3_clear_ns = (b3_clearoff - b3_clear) * 1e9
let bleed3_latched_ma = b3_latched * 1000
echo "bleed3_ma_100 = $&bleed3_ma_100"
echo "bleed3_ma_105 = $&bleed3_ma_105"
echo "bleed3_width_um = $&bleed3_width_um"
echo "bleed3_delay_ns = $&bleed3_delay_ns"
echo "bleed3_clear_ns = $&bleed3_clear_ns"
echo "bleed3_latched_ma = $&bleed3_latched_ma"
let bleed_cleared_ua = max(max(abs(b1_cleared), abs(b2_cleared)), max(abs(b3_cleared), abs(b3_enw_cleared))) * 1e6
echo "bleed_cleared_ua = $&bleed_cleared_ua"
let bleed_total_ma = b_total * 1000
echo "bleed_total_ma = $&bleed_total_ma"
let async_delay_ns = max(max(async1_delay_ns, async2_delay_ns), async3_delay_ns)
let bleed_delay_ns = max(max(bleed1_delay_ns, bleed2_delay_ns), bleed3_delay_ns)
echo "async_latency_ns = $&async_delay_ns"
echo "bleed_latency_ns = $&bleed_delay_ns"
let down_ua = max(max(abs(a_down), abs(b_down)), max(abs(a_idle), abs(b_idle))) * 1e6
echo "down_ua = $&down_ua"
let pass_gate_mv = (vin_down - vecmin(pass_low)) * 1000
let sink_gate_mv = vecmax(sink_high) * 1000
echo "pass_gate_mv = $&pass_gate_mv"
echo "sink_gate_mv = $&sink_gate_mv"
let idle_ua = vecmax(logic) * 1e6
echo "idle_ua = $&idle_ua"
let tail_ua = max(abs(tail_a), abs(tail_b)) * 1e6
echo "tail_ua = $&tail_ua"
let droop_edge_ps = (droop_end - droop_start) * 1e12
echo "droop_edge_ps = $&droop_edge_ps"

* report this process's CPU time
* ngspice keeps no CPU-time vector, so a child reads the ngspice process's own counters.
shell python3 -c "import os; up = lambda p: p if open('/proc/%d/comm' % p).read().strip() == 'ngspice' else up(int(open('/proc/%d/stat' % p).read().rsplit(')', 1)[1].split()[1])); s = open('/proc/%d/stat' % up(os.getppid())).read().rsplit(')', 1)[1].split(); print('cpu_s', chr(61), '%.1f' % ((int(s[11]) + int(s[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
