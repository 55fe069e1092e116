steady: plateaus of 0.5, 5 and 20 mA
.include regulator.sp

* one coarse unit carries about 1 mA at tt, so start near the first load
.param start = 1

* enable at 100 ns
ven en_source 0 pwl(0 0 100n 0 100.1n {vdd})

* load: 2 kOhm carries 0.5 mA at 1.0 V, the source the rest
* steps start on the rising clock edges at 1.005 and 1.705 us, the run ends at 2.705 us
vload_sense vout load 0
rload load 0 2k
iload load 0 pwl(0 0 1.005u 0 1.025u 4.5m 1.705u 4.5m 1.725u 19.5m)

* Speed the run up: a looser reltol halves the time points and trapezoidal integration
* with a 2 ns step limit saves a quarter more, with the same means and ripple as gear at tt.
* The block benches keep gear and 1e-4. A 10 GOhm shunt on every node stops the 'timestep
* too small' that floating stack nodes caused at 1e-3. At ff_hot 1 TOhm was not enough when
* the windows armed with V_OUT 120 mV low. gmin = 1e-10 carried a tt run past the same stop,
* an async segment firing while the bleeder held V_OUT 45 mV low. The shunts and gmin draw
* less than 2 uA in all.
* The 0.1 pC charge tolerance keeps the step control off the femtocoulomb gate charges. It
* saves a quarter of the time and moved async_block's droops at tt by less than 0.5 mV.
* Plain trapezoidal integration rang on the small digital nodes and gave wrong waveforms at
* the fast corners: at ff_cold V_OUT differed by up to 205 mV from gear at 1e-4, and steady and
* wakeup at ff_hot showed a collapse and a loss of LOCK that gear and damped trapezoidal
* integration do not. xmu = 0.4 damps it and stays within 0.3 mV of gear at 1e-4 there.
.option reltol=1e-3 rshunt=1e10 gmin=1e-10 method=trap xmu=0.4 chgtol=1e-13
.tran 1n 2.705u 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vout) i(vsupply) i(vload_sense) v(locked) v(clk)
run
wrdata steady.txt v(vout) i(vsupply) i(vload_sense) v(locked) v(clk)
rusage all
.endc
