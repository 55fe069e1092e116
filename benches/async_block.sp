async_block: the async loop alone on a load step, array code frozen
.include ../cells/patrol_rail.sp
.include frozen_code.sp

* step and code; the rows set i_low and i_high, the search below sets the code
.param i_low = 0.5m
.param i_high = 20m
.param ncoarse = 0
.param nfine = 0

* SEL as the controller loads it at the sign-off corners (strength_monitor shows the code)
.param sel = {vdd < 1.15 ? 0 : (vdd < 1.26 ? 3 : 5)}

* supply, reference and clock
* CLK is held low, so the lock comparator stays idle and only the async loop acts.
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.1
vreference vref_source 0 0.5
rreference vref_source vref 10k
vclock clk_source 0 0
rclock clk_source clk 50

* controller outputs
* ENW rises at 20 ns, so the operating point of the code search has every latch clear.
vena ena_source 0 {vdd}
rena ena_source ena 1k
venw enw_source 0 pwl(0 0 20n 0 20.1n {vdd})
renw enw_source enw 1k
vhold hold_source 0 0
rhold1 hold_source holda1 1k
rhold2 hold_source holda2 1k
rhold3 hold_source holda3 1k
rclrb1 hold_source clrb1 1k
rclrb2 hold_source clrb2 1k
rclrb3 hold_source clrb3 1k
rens hold_source ens 1k
vsel0 sel0_source 0 {vdd * (sel - 2 * floor(sel / 2))}
vsel1 sel1_source 0 {vdd * (floor(sel / 2) - 2 * floor(sel / 4))}
vsel2 sel2_source 0 {vdd * floor(sel / 4)}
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
+ fine_on60 fine_on61 fine_on62 fine_on63 0 frozen_code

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

* load: 2 kOhm and a source stepped in 20 ns at 60 ns
rload vout 0 2k
iload vout 0 pwl(0 {i_low - 0.5m} 60n {i_low - 0.5m} 80n {i_high - 0.5m})

.tran 10p 140n 0 50p
.control
save v(vout) v(droop1) v(droop2) v(droop3) v(rise1) v(rise2) v(rise3)

* find the frozen code
* Bisect the total in fine units (64 per coarse unit) for V_OUT = 1.0 V at i_low, with every
* latch clear. Twelve halvings cover 0 to 4095.
let low = 0
let high = 4096
let count = 0
while count lt 12
  let middle = floor((low + high) / 2)
  let coarse = floor(middle / 64)
  let fine = middle - 64 * coarse
  set coarse_text = "$&coarse"
  set fine_text = "$&fine"
  alterparam ncoarse = $coarse_text
  alterparam nfine = $fine_text
  reset
  op
  set vout_text = "$&v(vout)"
  if $vout_text lt 1.0
    let low = middle
  else
    let high = middle
  end
  let count = count + 1
end
let coarse = floor(high / 64)
let fine = high - 64 * coarse
set coarse_text = "$&coarse"
set fine_text = "$&fine"
alterparam ncoarse = $coarse_text
alterparam nfine = $fine_text
reset

* step the load
tran 10p 140n 0 50p
let vout_before = -1
let vout_low = -1
let vout_high = -1
meas tran vout_before avg v(vout) from=40n to=60n
meas tran vout_low min v(vout) from=60n to=140n
meas tran vout_high max v(vout) from=60n to=140n
if vout_before lt 0 or vout_low lt 0 or vout_high lt 0
  echo "async_block: a measure failed"
  quit 1
end
let droop_mv = (vout_before - vout_low) * 1000
let overshoot_mv = (vout_high - vout_before) * 1000
let pre_step_mv = (vout_before - 1) * 1000
echo "coarse_units = $&coarse"
echo "fine_units = $&fine"
echo "pre_step_mv = $&pre_step_mv"
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"
wrdata async_block.txt v(vout) v(droop1) v(droop2) v(droop3) v(rise1) v(rise2) v(rise3)
rusage totcputime
.endc
