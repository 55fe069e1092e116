strength_monitor: process code, settling and supply current
.include ../cells/strength_monitor.sp
.include ../cells/async_array.sp
.include ../cells/bleeder.sp

* supplies and reference
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.1
vref vref_src 0 0.5
rref vref_src vref 10k
xfilter vref 0 cap_cmim w=36.5u l=36.5u

* enable from a controller flop, high from 100 to 400 ns
vens ens_src 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0)
rens ens_src ens 2k

xdut vin 0 vref ens str0 str1 strength_monitor
.csparam vdd={vdd}

* flop inputs on the code
cstr0 str0 0 2f
cstr1 str1 0 2f

* one pass finger at V_OUT = 0.85 V, on its own supply
vfinger_src finger_vin 0 {vdd}
vfinger_out finger_drain 0 0.85
xfinger finger_drain 0 finger_vin finger_vin sg13_lv_pmos w=3u l=0.13u

* async array and bleeder on their own supply, off during the transient
vcells cells_source 0 {vdd}
rcells cells_source cells_vin 0.1
venw enw 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vdroop1 droop1 0 0
vdroop2 droop2 0 0
vdroop3 droop3 0 0
vholda1 holda1 0 0
vholda2 holda2 0 0
vholda3 holda3 0 0
vrise1 rise1 0 0
vrise2 rise2 0 0
vrise3 rise3 0 0
vclrb1 clrb1 0 0
vclrb2 clrb2 0 0
vclrb3 clrb3 0 0
vasync_out async_out 0 0.85
vbleed_out bleed_out 0 1.05
xasync droop1 droop2 droop3 holda1 holda2 holda3 enw sel0 sel1 sel2 cells_vin async_out 0
+ async1 async2 async3 async_array
xbleed rise1 rise2 rise3 clrb1 clrb2 clrb3 enw sel0 sel1 sel2 cells_vin bleed_out 0
+ bleed1 bleed2 bleed3 bleeder

.control
save vin vref ens str0 str1 xdut.tap0 xdut.tap1 vsupply#branch vfinger_src#branch
save vasync_out#branch vbleed_out#branch
tran 0.5n 1000n
let half = vdd/2

* set sentinels first, because a failed measure keeps the old value
let ens_rise = -1
let ens_fall = -1
let code0 = -1
let code1 = -1
let capture0 = -1
let capture1 = -1
let tap0 = -1
let tap1 = -1
let ref_level = -1
let on_current = 1
let off_before = 1
let off_after = 1
let finger = 1

meas tran ens_rise when v(ens)=half rise=1
meas tran ens_fall when v(ens)=half fall=1
meas tran capture0 find v(str0) at=290n
meas tran capture1 find v(str1) at=290n
meas tran code0 find v(str0) at=395n
meas tran code1 find v(str1) at=395n
meas tran tap0 find v(xdut.tap0) at=395n
meas tran tap1 find v(xdut.tap1) at=395n
meas tran ref_level find v(vref) at=395n
meas tran on_current avg vsupply#branch from=350n to=395n
meas tran off_before avg vsupply#branch from=50n to=99n
meas tran off_after avg vsupply#branch from=800n to=1000n
meas tran finger avg vfinger_src#branch from=800n to=1000n

* Currents keep a sentinel of 1 A, since an idle current may come out either sign.
let measured = vector(13)
let measured[0] = ens_rise
let measured[1] = ens_fall
let measured[2] = code0
let measured[3] = code1
let measured[4] = capture0
let measured[5] = capture1
let measured[6] = tap0
let measured[7] = tap1
let measured[8] = ref_level
let measured[9] = 0.5 - on_current
let measured[10] = 0.5 - off_before
let measured[11] = 0.5 - off_after
let measured[12] = 0.5 - finger
if vecmin(measured) lt 0
  echo "strength_monitor bench: a measure failed"
  print measured
  quit 1
end

* read the code at the capture edge and at the end of the enable window
let high0 = code0 gt half
let high1 = code1 gt half
let str_code = high0 + 2*high1
let capture_code = (capture0 gt half) + 2*(capture1 gt half)

* find the last change of either output after ENS rises
* An output that never crosses keeps its sentinel and must still be low, as it was at ENS.
let change0 = -1
let change1 = -1
meas tran change0 when v(str0)=half cross=last from=100n to=399n
meas tran change1 when v(str1)=half cross=last from=100n to=399n
if ((change0 lt 0) & (high0 ne 0)) | ((change1 lt 0) & (high1 ne 0))
  echo "strength_monitor bench: an output is high with no crossing"
  quit 1
end
let last_change = ens_rise
if change0 gt last_change
  let last_change = change0
end
if change1 gt last_change
  let last_change = change1
end
let settle_ns = (last_change - ens_rise)*1e9

* find when either tap was last outside 1 mV of its final value
let tap0_deviation = abs(v(xdut.tap0) - tap0)
let tap1_deviation = abs(v(xdut.tap1) - tap1)
let tap0_leave = -1
let tap1_leave = -1
meas tran tap0_leave when tap0_deviation=1m cross=last from=100n to=399n
meas tran tap1_leave when tap1_deviation=1m cross=last from=100n to=399n
if (tap0_leave lt ens_rise) | (tap1_leave lt ens_rise)
  echo "strength_monitor bench: a tap never settled"
  quit 1
end
let tap_leave = tap0_leave
if tap1_leave gt tap_leave
  let tap_leave = tap1_leave
end
let tap_settle_ns = (tap_leave - ens_rise)*1e9

* A comparator's margin is its tap's distance from VREF, negative when the output disagrees.
let sign0 = 2*high0 - 1
let sign1 = 2*high1 - 1
let str0_margin_mv = sign0*(ref_level - tap0)*1000
let str1_margin_mv = sign1*(ref_level - tap1)*1000

* currents
let on_ua = -on_current*1e6
let off_na = -1e9*off_before
let off_after_na = -1e9*off_after
if off_after_na gt off_na
  let off_na = off_after_na
end

* strength class from the dropout entry that VIN selects, and the pass finger scaled to class 0
let range_entry = 3
if vdd lt 1.2501
  let range_entry = 2
end
if vdd lt 1.1701
  let range_entry = 1
end
if vdd lt 1.1001
  let range_entry = 0
end
let sel = range_entry + (capture0 gt half) + (capture1 gt half)
let finger_ma = -finger*1000
let finger_class0_ma = finger_ma/(1.27^sel)

echo "str_code = $&str_code"
echo "capture_code = $&capture_code"
echo "settle_ns = $&settle_ns"
echo "tap_settle_ns = $&tap_settle_ns"
echo "str0_margin_mv = $&str0_margin_mv"
echo "str1_margin_mv = $&str1_margin_mv"
echo "on_ua = $&on_ua"
echo "off_na = $&off_na"
echo "sel = $&sel"
echo "finger_ma = $&finger_ma"
echo "finger_class0_ma = $&finger_class0_ma"

* apply the class the controller would load
* Every op makes a new plot, so the levels and results are kept as variables from here on.
let sel_level0 = vdd*(sel - 2*floor(sel/2))
let sel_level1 = vdd*(floor(sel/2) - 2*floor(sel/4))
let sel_level2 = vdd*floor(sel/4)
set on_level = "$&vdd"
alter vsel0 dc = sel_level0
alter vsel1 dc = sel_level1
alter vsel2 dc = sel_level2
alter venw dc = $on_level

* turn on one segment of each cell at a time
* The other segments are held off by HOLDA and CLRB, because an op could leave an unset
* latch on.
foreach segment 1 2 3
  alter vdroop1 dc = $on_level*($segment eq 1)
  alter vdroop2 dc = $on_level*($segment eq 2)
  alter vdroop3 dc = $on_level*($segment eq 3)
  alter vrise1 dc = $on_level*($segment eq 1)
  alter vrise2 dc = $on_level*($segment eq 2)
  alter vrise3 dc = $on_level*($segment eq 3)
  alter vholda1 dc = $on_level*($segment ne 1)
  alter vholda2 dc = $on_level*($segment ne 2)
  alter vholda3 dc = $on_level*($segment ne 3)
  alter vclrb1 dc = $on_level*($segment ne 1)
  alter vclrb2 dc = $on_level*($segment ne 2)
  alter vclrb3 dc = $on_level*($segment ne 3)
  op
  let async_ma = i(vasync_out)*1000
  let bleed_ma = -i(vbleed_out)*1000
  set async$segment = "$&async_ma"
  set bleed$segment = "$&bleed_ma"
end

echo "async_seg1_ma = $async1"
echo "async_seg2_ma = $async2"
echo "async_seg3_ma = $async3"
echo "bleed_seg1_ma = $bleed1"
echo "bleed_seg2_ma = $bleed2"
echo "bleed_seg3_ma = $bleed3"

* turn on every segment
alter vdroop1 dc = $on_level
alter vdroop2 dc = $on_level
alter vdroop3 dc = $on_level
alter vrise1 dc = $on_level
alter vrise2 dc = $on_level
alter vrise3 dc = $on_level
alter vholda1 dc = 0
alter vholda2 dc = 0
alter vholda3 dc = 0
alter vclrb1 dc = 0
alter vclrb2 dc = 0
alter vclrb3 dc = 0
op
let async_total_ma = i(vasync_out)*1000
let bleed_total_ma = -i(vbleed_out)*1000
echo "async_total_ma = $&async_total_ma"
echo "bleed_total_ma = $&bleed_total_ma"

* find the largest deviation from the design currents
let deviation = vector(6)
let deviation[0] = 100*($async1/3.3 - 1)
let deviation[1] = 100*($async2/6.6 - 1)
let deviation[2] = 100*($async3/13.6 - 1)
let deviation[3] = 100*($bleed1/1.1 - 1)
let deviation[4] = 100*($bleed2/3.3 - 1)
let deviation[5] = 100*($bleed3/18.1 - 1)
let segment_deviation_pct = vecmax(deviation)
if abs(vecmin(deviation)) gt segment_deviation_pct
  let segment_deviation_pct = vecmin(deviation)
end
echo "segment_deviation_pct = $&segment_deviation_pct"

* report this process's CPU time
* ngspice keeps no CPU-time vector, so a child reads the ngspice process's own counters.
shell python3 -c "import os; up = lambda p: p if open('/proc/%d/comm' % p).read().strip() == 'ngspice' else up(int(open('/proc/%d/stat' % p).read().rsplit(')', 1)[1].split()[1])); s = open('/proc/%d/stat' % up(os.getppid())).read().rsplit(')', 1)[1].split(); print('cpu_s', chr(61), '%.1f' % ((int(s[11]) + int(s[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
