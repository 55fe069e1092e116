steady: plateaus of 0.5, 5 and 20 mA
.include regulator.sp

* one coarse unit carries about 1 mA at tt, so start near the first load
.param start = 1

* enable at 100 ns
ven en_source 0 pwl(0 0 100n 0 100.1n {vdd})

* load: 2 kOhm carries 0.5 mA at 1.0 V, the source the rest
* steps start on the rising clock edges at 2.085 and 3.685 us, the run ends at 5.3 us
vload_sense vout load 0
rload load 0 2k
iload load 0 pwl(0 0 2.085u 0 2.105u 4.5m 3.685u 4.5m 3.705u 19.5m)

.tran 1n 5.3u
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata steady.txt v(vout) i(vsupply) i(vload_sense) v(locked) v(clk)
rusage totaltime
.endc
