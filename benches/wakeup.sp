wakeup: power-down for 500 ns, then enable into 200 Ohm
.include regulator.sp

.param start = 5

* enable at 500 ns
ven en_source 0 pwl(0 0 500n 0 500.1n {vdd})

* 200 Ohm draws 5 mA at 1.0 V
vload_sense vout load 0
rload load 0 200

* A looser reltol halves the run time; the block benches keep 1e-4. The 1 TOhm shunt on every
* node stops the 'timestep too small' that floating stack nodes caused at 1e-3 (about 2.5 nA in all).
.option reltol=1e-3 rshunt=1e12
.tran 1n 1.8u
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vout) i(vsupply) i(vload_sense) v(locked) v(clk) v(en)
run
wrdata wakeup.txt v(vout) i(vsupply) i(vload_sense) v(locked) v(clk) v(en)
rusage all
.endc
