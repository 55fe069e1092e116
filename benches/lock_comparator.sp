lock_comparator: offset, decision time and supply current of the lock comparator
.include ../cells/lock_comparator.sp

* supply VIN through 0.1 Ohm
vsupply supply 0 {vdd}
rsupply supply vin 0.1

* clock at 50 MHz through 50 Ohm, falling edges at 15.05 ns + k * 20 ns
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_source clk 50

* assert ENA from 30 ns to 6400 ns
venable enable_source 0 pwl(0 0 30n 0 30.1n {vdd} 6400n {vdd} 6400.1n 0)
renable enable_source ena 50

* feed VREF through 10 kOhm with 2 pF
vreference reference_source 0 0.5
xreference_r reference_source vref 0 rppd w=0.5u l=19.2u
xreference_c vref 0 cap_cmim w=36.5u l=36.5u

* ramp V_OUT from 0.94 V to 1.06 V and back, 0.4 mV at FB per clock
* The range holds an offset of up to 60 mV at V_OUT, so a gross mismatch is measured, not lost.
vout vout 0 pwl(0 0.94 100n 0.94 3100n 1.06 3200n 1.06 6200n 0.94)

* divide through the 12.5 kOhm ladder tap and the FB filter
xladder_top vout tap 0 rppd w=0.5u l=48u
xladder_bottom tap 0 0 rppd w=0.5u l=48u
xfilter_r tap fb 0 rppd w=0.5u l=19.2u
xfilter_c fb 0 cap_cmim w=18.3u l=18.3u

xdut vin 0 clk fb vref ena up lock_comparator

* load UP with a flop input of about 2 fF
xload_n load up 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_p load up vin vin sg13_lv_pmos w=1u l=0.13u

.control
save v(vin) v(up) v(clk) v(fb) v(vref) v(xdut.out_up) v(xdut.out_down) i(vsupply)
tran 1n 6600n

* preset every measure, since a failed one keeps its old value
let supply_level = -1
let wake = -1
let up_trip = -1
let down_trip = -1
let fb_up = -1
let ref_up = -1
let fb_down = -1
let ref_down = -1
let delay_up = -1
let delay_down = -1
let supply = 1
let disabled = 1
let disabled_up = -1

* find the first decision after ENA and those that flip UP on each ramp
meas tran supply_level find v(vin) at=1000n
let half = supply_level / 2
meas tran wake when v(up)=$&half rise=1
meas tran up_trip when v(up)=$&half fall=1 td=100n
meas tran down_trip when v(up)=$&half rise=1 td=3200n
if supply_level lt 0 or wake lt 30n or wake gt up_trip or up_trip lt 100n or up_trip gt 3100n or down_trip lt 3200n or down_trip gt 6200n
  echo "lock_comparator: UP does not flip once on each ramp"
  quit 1
end
let up_edge = 15.05n + 20n * floor((up_trip - 15.05n) / 20n)
let down_edge = 15.05n + 20n * floor((down_trip - 15.05n) / 20n)

* average FB and VREF over the clock period before each of those decisions
let start = up_edge - 20n
meas tran fb_up avg v(fb) from=$&start to=$&up_edge
meas tran ref_up avg v(vref) from=$&start to=$&up_edge
let start = down_edge - 20n
meas tran fb_down avg v(fb) from=$&start to=$&down_edge
meas tran ref_down avg v(vref) from=$&start to=$&down_edge

* time the latch five clocks, 1 mV at FB, ahead of each flip
let start = up_edge - 101n
meas tran delay_up trig v(clk) val=$&half fall=1 td=$&start targ v(xdut.out_up) val=$&half rise=1 td=$&start
let start = down_edge - 101n
meas tran delay_down trig v(clk) val=$&half fall=1 td=$&start targ v(xdut.out_down) val=$&half rise=1 td=$&start

* average the supply current over 20 clocks, and again after ENA falls
meas tran supply avg i(vsupply) from=1015.05n to=1415.05n
meas tran disabled avg i(vsupply) from=6500n to=6600n
meas tran disabled_up find v(up) at=6600n

* check the remaining measures
if fb_up lt 0 or ref_up lt 0 or fb_down lt 0 or ref_down lt 0 or delay_up lt 0 or delay_down lt 0 or supply gt 0.5 or disabled gt 0.5 or disabled_up lt -0.1
  echo "lock_comparator: a measure failed"
  quit 1
end

* print the figures, offset and hysteresis referred to V_OUT
let wake_ns = 1e9 * (wake - 30n)
let offset_mv = abs((fb_up - ref_up + fb_down - ref_down) / 2) * 2e3
let hysteresis_mv = abs(fb_up - ref_up - fb_down + ref_down) * 2e3
* compare with gt, because > on a control line redirects its output to a file
let decision_ns = 1e9 * (delay_up gt delay_down ? delay_up : delay_down)
let supply_ua = -1e6 * supply
let disabled_na = -1e9 * disabled
let disabled_up_v = disabled_up
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decision_ns = $&decision_ns"
echo "wake_ns = $&wake_ns"
echo "supply_ua = $&supply_ua"
echo "disabled_na = $&disabled_na"
echo "disabled_up_v = $&disabled_up_v"

* report the analysis time
rusage time
.endc
.end
