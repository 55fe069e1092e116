wakeup: power-down for 500 ns, then enable into 200 Ohm
.include regulator.sp

.param start = 5

* enable at 300 ns
ven en_source 0 pwl(0 0 300n 0 300.1n {vdd})

* 200 Ohm draws 5 mA at 1.0 V
vload_sense vout load 0
rload load 0 200

* Speed the run up: a looser reltol halves the time points and trapezoidal integration
* with a 2 ns step limit saves a quarter more, with the same means and ripple as gear at tt.
* The block benches keep gear and 1e-4. The 1 TOhm shunt on every node stops the 'timestep
* too small' that floating stack nodes caused at 1e-3 (about 2.5 nA in all).
* The 0.1 pC charge tolerance keeps the step control off the femtocoulomb gate charges. It
* saves a quarter of the time and moved async_block's droops at tt by less than 0.5 mV.
* Plain trapezoidal integration rang on the small digital nodes and gave wrong waveforms at
* the fast corners: at ff_cold V_OUT differed by up to 205 mV from gear at 1e-4, and steady and
* wakeup at ff_hot showed a collapse and a loss of LOCK that gear and damped trapezoidal
* integration do not. xmu = 0.4 damps it and stays within 0.3 mV of gear at 1e-4 there.
.option reltol=1e-3 rshunt=1e12 method=trap xmu=0.4 chgtol=1e-13
.tran 1n 1.45u 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vout) i(vsupply) i(vload_sense) v(locked) v(clk) v(en)
run
wrdata wakeup.txt v(vout) i(vsupply) i(vload_sense) v(locked) v(clk) v(en)
rusage all
.endc
