async_block: the async loop alone on load steps, array code frozen
.include ../cells/patrol_rail.sp
.include frozen_code.sp

* supply, reference and clock
* CLK is held low, so the lock comparator stays idle and only the async loop acts.
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.1
vreference vref_source 0 0.5
rreference vref_source vref 10k
vclock clk_source 0 0
rclock clk_source clk 50

* settings that the control section reads or moves with alter
.csparam vdd = {vdd}
* The code is in units, SEL a class, and armed and strength are 0 or 1.
vcoarse coarse_code 0 0
vfine fine_code 0 0
vsel sel 0 0
varmed armed 0 0
vstrength strength 0 1
vlow i_low 0 0.5m
vhigh i_high 0 20m

* controller outputs
* ENW rises 5 ns into each step's run, so its operating point has every latch clear. It stays
* low while the strength code is read.
vena ena_source 0 {vdd}
rena ena_source ena 1k
benw enw_source 0 v = {vdd} * v(armed) * min(max((time - 5n) / 0.1n, 0), 1)
renw enw_source enw 1k
vhold hold_source 0 0
rhold1 hold_source holda1 1k
rhold2 hold_source holda2 1k
rhold3 hold_source holda3 1k
rclrb1 hold_source clrb1 1k
rclrb2 hold_source clrb2 1k
rclrb3 hold_source clrb3 1k
bens ens_source 0 v = {vdd} * v(strength)
rens ens_source ens 1k
bsel0 sel0_source 0 v = {vdd} * (v(sel) - 2 * floor(v(sel) / 2 + 0.01))
bsel1 sel1_source 0 v = {vdd} * (floor(v(sel) / 2 + 0.01) - 2 * floor(v(sel) / 4 + 0.01))
bsel2 sel2_source 0 v = {vdd} * floor(v(sel) / 4 + 0.01)
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k

* macro with its code frozen
xmacro vin 0 vout vref clk ena enw coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ coarse_on6 coarse_on7 coarse_on8 coarse_on9 coarse_on10 coarse_on11 coarse_on12 coarse_on13 coarse_on14
+ coarse_on15 coarse_on16 coarse_on17 coarse_on18 coarse_on19 coarse_on20 coarse_on21 coarse_on22 coarse_on23
+ coarse_on24 coarse_on25 coarse_on26 coarse_on27 coarse_on28 coarse_on29 coarse_on30 coarse_on31 coarse_on32
+ coarse_on33 coarse_on34 coarse_on35 coarse_on36 coarse_on37 coarse_on38 coarse_on39 coarse_on40 coarse_on41
+ coarse_on42 coarse_on43 coarse_on44 coarse_on45 coarse_on46 coarse_on47 coarse_on48 coarse_on49 coarse_on50
+ coarse_on51 coarse_on52 coarse_on53 coarse_on54 coarse_on55 coarse_on56 coarse_on57 coarse_on58 coarse_on59
+ coarse_on60 coarse_on61 coarse_on62 coarse_on63 fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5
+ fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15 fine_on16
+ fine_on17 fine_on18 fine_on19 fine_on20 fine_on21 fine_on22 fine_on23 fine_on24 fine_on25 fine_on26
+ fine_on27 fine_on28 fine_on29 fine_on30 fine_on31 fine_on32 fine_on33 fine_on34 fine_on35 fine_on36
+ fine_on37 fine_on38 fine_on39 fine_on40 fine_on41 fine_on42 fine_on43 fine_on44 fine_on45 fine_on46
+ fine_on47 fine_on48 fine_on49 fine_on50 fine_on51 fine_on52 fine_on53 fine_on54 fine_on55 fine_on56
+ fine_on57 fine_on58 fine_on59 fine_on60 fine_on61 fine_on62 fine_on63 holda1 holda2 holda3 clrb1 clrb2 clrb3
+ sel0 sel1 sel2 ens dt0 dt1 dt2 dt3 dt4 dt5 dt6 droop1 droop2 droop3 rise1 rise2 rise3 async1 async2 async3
+ bleed1 bleed2 bleed3 str0 str1 up patrol_rail
xcode coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7 coarse_on8
+ coarse_on9 coarse_on10 coarse_on11 coarse_on12 coarse_on13 coarse_on14 coarse_on15 coarse_on16 coarse_on17
+ coarse_on18 coarse_on19 coarse_on20 coarse_on21 coarse_on22 coarse_on23 coarse_on24 coarse_on25 coarse_on26
+ coarse_on27 coarse_on28 coarse_on29 coarse_on30 coarse_on31 coarse_on32 coarse_on33 coarse_on34 coarse_on35
+ coarse_on36 coarse_on37 coarse_on38 coarse_on39 coarse_on40 coarse_on41 coarse_on42 coarse_on43 coarse_on44
+ coarse_on45 coarse_on46 coarse_on47 coarse_on48 coarse_on49 coarse_on50 coarse_on51 coarse_on52 coarse_on53
+ coarse_on54 coarse_on55 coarse_on56 coarse_on57 coarse_on58 coarse_on59 coarse_on60 coarse_on61 coarse_on62
+ coarse_on63 fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9
+ fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15 fine_on16 fine_on17 fine_on18 fine_on19
+ fine_on20 fine_on21 fine_on22 fine_on23 fine_on24 fine_on25 fine_on26 fine_on27 fine_on28 fine_on29
+ fine_on30 fine_on31 fine_on32 fine_on33 fine_on34 fine_on35 fine_on36 fine_on37 fine_on38 fine_on39
+ fine_on40 fine_on41 fine_on42 fine_on43 fine_on44 fine_on45 fine_on46 fine_on47 fine_on48 fine_on49
+ fine_on50 fine_on51 fine_on52 fine_on53 fine_on54 fine_on55 fine_on56 fine_on57 fine_on58 fine_on59
+ fine_on60 fine_on61 fine_on62 fine_on63 coarse_code fine_code 0 frozen_code

* controller inputs, 2 fF each
cdt0 dt0 0 2f
cdt1 dt1 0 2f
cdt2 dt2 0 2f
cdt3 dt3 0 2f
cdt4 dt4 0 2f
cdt5 dt5 0 2f
cdt6 dt6 0 2f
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
cstr0 str0 0 2f
cstr1 str1 0 2f
cup up 0 2f

* load: 2 kOhm for 0.5 mA and a source ramped from i_low to i_high in 20 ns at 15 ns
rload vout 0 2k
bload vout 0 i = v(i_low) - 0.5m + (v(i_high) - v(i_low)) * min(max((time - 15n) / 20n, 0), 1)

* operating point aid
* Without it the operating points at ss, 85 C fell back to gmin and source stepping and took
* minutes each.
.nodeset v(vout)=1.0

* unit probes
* One coarse and one fine unit held on at V_OUT = 1.0 V give the currents that set the code.
vprobe_supply probe_in 0 {vdd}
vprobe_on probe_on 0 {vdd}
vprobe_coarse probe_coarse 0 1.0
vprobe_fine probe_fine 0 1.0
xprobe_coarse probe_on probe_in probe_coarse 0 coarse_unit
xprobe_fine probe_on probe_in probe_fine 0 fine_unit

* Trapezoidal integration at 1e-3 with a 0.1 pC charge tolerance, as in the whole-circuit
* benches. Undamped, it took 40% less time than gear at 1e-4 and moved the droops at tt by less
* than 1 mV here, but it rang in the whole-circuit load step at ff_cold, where V_OUT differed from
* gear at 1e-4 by up to 205 mV. xmu = 0.4 damps it, as in those benches; this bench was not
* compared with gear again after the change (async_droop moved from 220.2 to 216.4 mV at ss).
.option method=trap xmu=0.4 reltol=1e-3 chgtol=1e-13
.control
save v(vout) v(str0) v(str1) v(droop1) v(droop2) v(droop3) v(rise1) v(rise2) v(rise3) i(vprobe_coarse) i(vprobe_fine)

* read the strength code and the unit currents
* The monitor runs 190 ns from enable, as at wake-up, and SEL = RANGE + STR0 + STR1.
tran 1n 190n
let str0_high = -1
let str1_high = -1
let coarse_amps = 0
let fine_amps = 0
meas tran str0_high find v(str0) at=189n
meas tran str1_high find v(str1) at=189n
meas tran coarse_amps find i(vprobe_coarse) at=189n
meas tran fine_amps find i(vprobe_fine) at=189n
if str0_high lt 0 or str1_high lt 0 or abs(coarse_amps) lt 1e-6 or abs(fine_amps) lt 1e-9
  echo "async_block: the strength code or a unit current was not read"
  quit 1
end
let range_value = (vdd gt 1.1001) + (vdd gt 1.1701) + (vdd gt 1.2501)
let sel_value = range_value + (str0_high gt vdd / 2) + (str1_high gt vdd / 2)
let coarse_value = abs(coarse_amps)
let fine_value = abs(fine_amps)
set sel_text = "$&sel_value"
set coarse_text = "$&coarse_value"
set fine_text = "$&fine_value"
alter vsel dc = $sel_text
alter vstrength dc = 0
alter varmed dc = 1
echo "sel = $sel_text"
let coarse_ma = coarse_value * 1000
echo "coarse_unit_ma = $&coarse_ma"

* steps
* Droop on 0.5 to 20, 6 and 2 mA, overshoot on 20 and 12 to 0.5 mA. Each frozen code comes
* from the probe currents and up to three corrections from operating points, each scaling the
* V_OUT error by the load and triode conductance of the array.
setplot const
compose lows values 0.5e-3 0.5e-3 0.5e-3 20e-3 12e-3
compose highs values 20e-3 6e-3 2e-3 0.5e-3 0.5e-3
let results = vector(5)
let pre_steps = vector(5)
let coarse_unit = $coarse_text
let fine_unit = $fine_text
foreach index 0 1 2 3 4
  setplot const
  let low_value = lows[$index]
  let high_value = highs[$index]
  set low_text = "$&low_value"
  set high_text = "$&high_value"
  alter vlow dc = $low_text
  alter vhigh dc = $high_text

  * find the code
  let target = low_value + 20e-6
  let count = 0
  let error = 1
  while count lt 4 and abs(error) gt 4e-3
    let coarse_count = floor(target / coarse_unit)
    let fine_count = floor((target - coarse_count * coarse_unit) / fine_unit + 0.5)
    if fine_count gt 63
      let fine_count = 63
    end
    set coarse_count_text = "$&coarse_count"
    set fine_count_text = "$&fine_count"
    alter vcoarse dc = $coarse_count_text
    alter vfine dc = $fine_count_text
    op
    set vout_text = "$&v(vout)"
    setplot const
    let error = $vout_text - 1.0
    let target = target - error * (0.5e-3 + target / (vdd - $vout_text))
    let count = count + 1
  end

  * step the load
  tran 20p 75n 0 100p
  let vout_before = -1
  let vout_low = -1
  let vout_high = -1
  meas tran vout_before avg v(vout) from=10n to=15n
  meas tran vout_low min v(vout) from=15n to=75n
  meas tran vout_high max v(vout) from=15n to=75n
  if vout_before lt 0 or vout_low lt 0 or vout_high lt 0
    echo "async_block: a measure failed"
    quit 1
  end
  let droop_value = (vout_before - vout_low) * 1000
  let overshoot_value = (vout_high - vout_before) * 1000
  let pre_value = (vout_before - 1) * 1000
  set droop_text = "$&droop_value"
  set overshoot_text = "$&overshoot_value"
  set pre_text = "$&pre_value"
  wrdata async_block_step$index v(vout) v(droop1) v(droop2) v(droop3) v(rise1) v(rise2) v(rise3)
  setplot const
  if $index lt 3
    let results[$index] = $droop_text
  else
    let results[$index] = $overshoot_text
  end
  let pre_steps[$index] = $pre_text
  echo "step $index: $low_text to $high_text A, code $coarse_count_text + $fine_count_text/64, pre-step $pre_text mV"
end

* figures
setplot const
let droop_20_mv = results[0]
let droop_6_mv = results[1]
let droop_2_mv = results[2]
let overshoot_20_mv = results[3]
let overshoot_12_mv = results[4]
let droop_mv = vecmax(results[0,2])
let overshoot_mv = vecmax(results[3,4])
let pre_step_mv = vecmax(abs(pre_steps))
echo "droop_20_mv = $&droop_20_mv"
echo "droop_6_mv = $&droop_6_mv"
echo "droop_2_mv = $&droop_2_mv"
echo "overshoot_20_mv = $&overshoot_20_mv"
echo "overshoot_12_mv = $&overshoot_12_mv"
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "pre_step_mv = $&pre_step_mv"
rusage time
.endc
