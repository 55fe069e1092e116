load_step: i_low to i_high and back, 20 ns edges
.include regulator.sp

* defaults for a run by hand; the sign-off rows set i_low and i_high
.param i_low = 0.5m
.param i_high = 20m
.param phase = 0

* start code near the first load, one coarse unit for about 1 mA at tt
.param start = {max(1, min(20, floor(i_low * 1000 + 0.5)))}

* enable at 100 ns
ven en_source 0 pwl(0 0 100n 0 100.1n {vdd})

* load: 2 kOhm carries 0.5 mA at 1.0 V, the source the rest
* steps start phase after the rising clock edges at 2.085 and 3.685 us, the run ends at 5.3 us
vload_sense vout load 0
rload load 0 2k
iload load 0 pwl(0 {i_low - 0.5m} {2.085u + phase} {i_low - 0.5m} {2.105u + phase} {i_high - 0.5m}
+ {3.685u + phase} {i_high - 0.5m} {3.705u + phase} {i_low - 0.5m})

.tran 1n 5.3u
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata load_step.txt v(vout) i(vsupply) i(vload_sense) v(locked) v(clk)
rusage totaltime
.endc
