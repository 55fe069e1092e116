* controller_smoke
.param vdd=1.2
.csparam vdd={vdd}
.include ../../cells/controller.sp

* supply and clock
vin vin_source 0 {vdd}
rin vin_source VIN 0.1
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_source CLK 50

* reset released at 30 ns, enable held high
vrst rst_source 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_source RST_N 1k
ven en_source 0 {vdd}
ren en_source EN 1k

* droop of 30 mV until 330 ns, then in range
vlow low_source 0 0
vhigh high_source 0 {vdd}
vin_range range_source 0 pwl(0 0 330n 0 330.1n {vdd})
rdt0 high_source DT0 1k
rdt1 high_source DT1 1k
rdt2 range_source DT2 1k
rdt3 range_source DT3 1k
rdt4 low_source DT4 1k
rdt5 low_source DT5 1k
rdt6 low_source DT6 1k

* UP held high, then reversed on every clock from 370 ns
vup up_source 0 pulse({vdd} 0 370n 100p 100p 19.9n 40n)
rup up_source UP 1k

* windows and latches quiet
rdroop1 low_source DROOP1 1k
rdroop2 low_source DROOP2 1k
rdroop3 low_source DROOP3 1k
rrise1 low_source RISE1 1k
rrise2 low_source RISE2 1k
rrise3 low_source RISE3 1k
rasync1 low_source ASYNC1 1k
rasync2 low_source ASYNC2 1k
rasync3 low_source ASYNC3 1k
rbleed1 low_source BLEED1 1k
rbleed2 low_source BLEED2 1k
rbleed3 low_source BLEED3 1k

* typical strength, RANGE = 1 and START = 20
rstr0 high_source STR0 1k
rstr1 low_source STR1 1k
rrange0 high_source RANGE0 1k
rrange1 low_source RANGE1 1k
rstart0 low_source START0 1k
rstart1 low_source START1 1k
rstart2 high_source START2 1k
rstart3 low_source START3 1k
rstart4 high_source START4 1k
rstart5 low_source START5 1k

xdut VIN 0 CLK RST_N EN UP DT0 DT1 DT2 DT3 DT4 DT5 DT6 DROOP1 DROOP2 DROOP3 RISE1 RISE2 RISE3
+ ASYNC1 ASYNC2 ASYNC3 BLEED1 BLEED2 BLEED3 STR0 STR1 RANGE0 RANGE1 START0 START1 START2 START3
+ START4 START5
+ COARSE_ON0 COARSE_ON1 COARSE_ON2 COARSE_ON3 COARSE_ON4 COARSE_ON5 COARSE_ON6 COARSE_ON7
+ COARSE_ON8 COARSE_ON9 COARSE_ON10 COARSE_ON11 COARSE_ON12 COARSE_ON13 COARSE_ON14 COARSE_ON15
+ COARSE_ON16 COARSE_ON17 COARSE_ON18 COARSE_ON19 COARSE_ON20 COARSE_ON21 COARSE_ON22 COARSE_ON23
+ COARSE_ON24 COARSE_ON25 COARSE_ON26 COARSE_ON27 COARSE_ON28 COARSE_ON29 COARSE_ON30 COARSE_ON31
+ COARSE_ON32 COARSE_ON33 COARSE_ON34 COARSE_ON35 COARSE_ON36 COARSE_ON37 COARSE_ON38 COARSE_ON39
+ COARSE_ON40 COARSE_ON41 COARSE_ON42 COARSE_ON43 COARSE_ON44 COARSE_ON45 COARSE_ON46 COARSE_ON47
+ COARSE_ON48 COARSE_ON49 COARSE_ON50 COARSE_ON51 COARSE_ON52 COARSE_ON53 COARSE_ON54 COARSE_ON55
+ COARSE_ON56 COARSE_ON57 COARSE_ON58 COARSE_ON59 COARSE_ON60 COARSE_ON61 COARSE_ON62 COARSE_ON63
+ FINE_ON0 FINE_ON1 FINE_ON2 FINE_ON3 FINE_ON4 FINE_ON5 FINE_ON6 FINE_ON7
+ FINE_ON8 FINE_ON9 FINE_ON10 FINE_ON11 FINE_ON12 FINE_ON13 FINE_ON14 FINE_ON15
+ FINE_ON16 FINE_ON17 FINE_ON18 FINE_ON19 FINE_ON20 FINE_ON21 FINE_ON22 FINE_ON23
+ FINE_ON24 FINE_ON25 FINE_ON26 FINE_ON27 FINE_ON28 FINE_ON29 FINE_ON30 FINE_ON31
+ FINE_ON32 FINE_ON33 FINE_ON34 FINE_ON35 FINE_ON36 FINE_ON37 FINE_ON38 FINE_ON39
+ FINE_ON40 FINE_ON41 FINE_ON42 FINE_ON43 FINE_ON44 FINE_ON45 FINE_ON46 FINE_ON47
+ FINE_ON48 FINE_ON49 FINE_ON50 FINE_ON51 FINE_ON52 FINE_ON53 FINE_ON54 FINE_ON55
+ FINE_ON56 FINE_ON57 FINE_ON58 FINE_ON59 FINE_ON60 FINE_ON61 FINE_ON62 FINE_ON63
+ HOLDA1 HOLDA2 HOLDA3 CLRB1 CLRB2 CLRB3 SEL0 SEL1 SEL2 ENA ENW ENS LOCKED controller

.control
set num_threads=1
tran 0.1n 740n

* count units on
let coarse_units = 0 * time
let fine_units = 0 * time
let unit = 0
while unit < 64
  let coarse_units = coarse_units + v(coarse_on$&unit) / vdd
  let fine_units = fine_units + v(fine_on$&unit) / vdd
  let unit = unit + 1
end

* sample after each edge
meas tran holda_reset find v(holda1) at=20n
meas tran ena_before find v(ena) at=120n
meas tran ens_before find v(ens) at=120n
meas tran ena_wake find v(ena) at=135n
meas tran ens_wake find v(ens) at=135n
meas tran ens_last_wake find v(ens) at=315n
meas tran sel1_wake find v(sel1) at=315n
meas tran ens_loop find v(ens) at=335n
meas tran sel0_loop find v(sel0) at=335n
meas tran sel1_loop find v(sel1) at=335n
meas tran sel2_loop find v(sel2) at=335n
meas tran coarse_start find coarse_units at=135n
meas tran coarse_unit19 find v(coarse_on19) at=135n
meas tran coarse_unit20 find v(coarse_on20) at=135n
meas tran holda_wake find v(holda1) at=155n
meas tran enw_wake find v(enw) at=155n
meas tran enw_loop find v(enw) at=315n
meas tran holda_loop find v(holda1) at=315n
meas tran coarse_estimate find coarse_units at=335n
meas tran fine_estimate find fine_units at=335n
meas tran fine_unit37 find v(fine_on37) at=335n
meas tran fine_unit38 find v(fine_on38) at=335n
* The estimate at 325 ns holds for two settling clocks, so the first gain step comes at
* 385 ns with UP low, 2 units down, and LOCK seven reversals later at 525 ns.
meas tran coarse_settle find coarse_units at=375n
meas tran fine_settle find fine_units at=375n
meas tran enw_settle find v(enw) at=375n
meas tran coarse_gain find coarse_units at=395n
meas tran fine_gain find fine_units at=395n
meas tran enw_armed find v(enw) at=395n
meas tran locked_halving find v(locked) at=515n
meas tran locked_lock find v(locked) at=535n
meas tran enw_locked find v(enw) at=555n

* compare with the expected codes
let failures = 0
if abs(holda_reset - vdd) > 0.1
  let failures = failures + 1
end
if abs(ena_before) > 0.1 | abs(ens_before) > 0.1
  let failures = failures + 1
end
if abs(ena_wake - vdd) > 0.1 | abs(ens_wake - vdd) > 0.1
  let failures = failures + 1
end
if abs(ens_last_wake - vdd) > 0.1 | abs(sel1_wake) > 0.1
  let failures = failures + 1
end
if abs(ens_loop) > 0.1 | abs(sel0_loop) > 0.1 | abs(sel1_loop - vdd) > 0.1 | abs(sel2_loop) > 0.1
  let failures = failures + 1
end
if abs(coarse_start - 20) > 0.1
  let failures = failures + 1
end
if abs(coarse_unit19 - vdd) > 0.1 | abs(coarse_unit20) > 0.1
  let failures = failures + 1
end
if abs(fine_unit37 - vdd) > 0.1 | abs(fine_unit38) > 0.1
  let failures = failures + 1
end
if abs(holda_wake - vdd) > 0.1 | abs(enw_wake) > 0.1
  let failures = failures + 1
end
if abs(enw_loop) > 0.1 | abs(holda_loop - vdd) > 0.1 | abs(enw_locked - vdd) > 0.1
  let failures = failures + 1
end
if abs(coarse_estimate - 23) > 0.1 | abs(fine_estimate - 38) > 0.1
  let failures = failures + 1
end
if abs(coarse_settle - 23) > 0.1 | abs(fine_settle - 38) > 0.1 | abs(enw_settle) > 0.1
  let failures = failures + 1
end
if abs(coarse_gain - 21) > 0.1 | abs(fine_gain - 38) > 0.1 | abs(enw_armed - vdd) > 0.1
  let failures = failures + 1
end
if abs(locked_halving) > 0.1 | abs(locked_lock - vdd) > 0.1
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
