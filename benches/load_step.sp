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
* Steps start phase after the rising clock edges at 0.805 and 1.905 us, and the run ends at
* 3.025 us. Each plateau is longer than the 1 us recovery limit, so a run that never settles
* cannot read as recovered.
* The source's current falls off below about 0.3 V, as a logic block's does, so before enable
* it cannot pull V_OUT below VSS. Above 0.8 V it is within 1 ppm of the profile.
vload_sense vout load 0
rload load 0 2k
vprofile profile 0 pwl(0 {i_low - 0.5m} {0.805u + phase} {i_low - 0.5m} {0.825u + phase} {i_high - 0.5m}
+ {1.905u + phase} {i_high - 0.5m} {1.925u + phase} {i_low - 0.5m})
bload load 0 i = v(profile) * tanh(v(load) / 0.1)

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
.tran 1n 3.025u 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vin) v(vout) i(vsupply) i(vload_sense) v(locked) v(clk) v(coarse_on0) v(coarse_on1) v(coarse_on2) v(coarse_on3) v(coarse_on4) v(coarse_on5) v(coarse_on6) v(coarse_on7) v(coarse_on8) v(coarse_on9) v(coarse_on10) v(coarse_on11) v(coarse_on12) v(coarse_on13) v(coarse_on14) v(coarse_on15) v(coarse_on16) v(coarse_on17) v(coarse_on18) v(coarse_on19) v(coarse_on20) v(coarse_on21) v(coarse_on22) v(coarse_on23) v(coarse_on24) v(coarse_on25) v(coarse_on26) v(coarse_on27) v(coarse_on28) v(coarse_on29) v(coarse_on30) v(coarse_on31) v(coarse_on32) v(coarse_on33) v(coarse_on34) v(coarse_on35) v(coarse_on36) v(coarse_on37) v(coarse_on38) v(coarse_on39) v(coarse_on40) v(coarse_on41) v(coarse_on42) v(coarse_on43) v(coarse_on44) v(coarse_on45) v(coarse_on46) v(coarse_on47) v(coarse_on48) v(coarse_on49) v(coarse_on50) v(coarse_on51) v(coarse_on52) v(coarse_on53) v(coarse_on54) v(coarse_on55) v(coarse_on56) v(coarse_on57) v(coarse_on58) v(coarse_on59) v(coarse_on60) v(coarse_on61) v(coarse_on62) v(coarse_on63) v(fine_on0) v(fine_on1) v(fine_on2) v(fine_on3) v(fine_on4) v(fine_on5) v(fine_on6) v(fine_on7) v(fine_on8) v(fine_on9) v(fine_on10) v(fine_on11) v(fine_on12) v(fine_on13) v(fine_on14) v(fine_on15) v(fine_on16) v(fine_on17) v(fine_on18) v(fine_on19) v(fine_on20) v(fine_on21) v(fine_on22) v(fine_on23) v(fine_on24) v(fine_on25) v(fine_on26) v(fine_on27) v(fine_on28) v(fine_on29) v(fine_on30) v(fine_on31) v(fine_on32) v(fine_on33) v(fine_on34) v(fine_on35) v(fine_on36) v(fine_on37) v(fine_on38) v(fine_on39) v(fine_on40) v(fine_on41) v(fine_on42) v(fine_on43) v(fine_on44) v(fine_on45) v(fine_on46) v(fine_on47) v(fine_on48) v(fine_on49) v(fine_on50) v(fine_on51) v(fine_on52) v(fine_on53) v(fine_on54) v(fine_on55) v(fine_on56) v(fine_on57) v(fine_on58) v(fine_on59) v(fine_on60) v(fine_on61) v(fine_on62) v(fine_on63)
run
* count the units that are on, for the plots
let coarse_units = (v(coarse_on0) + v(coarse_on1) + v(coarse_on2) + v(coarse_on3) + v(coarse_on4) + v(coarse_on5) + v(coarse_on6) + v(coarse_on7) + v(coarse_on8) + v(coarse_on9) + v(coarse_on10) + v(coarse_on11) + v(coarse_on12) + v(coarse_on13) + v(coarse_on14) + v(coarse_on15) + v(coarse_on16) + v(coarse_on17) + v(coarse_on18) + v(coarse_on19) + v(coarse_on20) + v(coarse_on21) + v(coarse_on22) + v(coarse_on23) + v(coarse_on24) + v(coarse_on25) + v(coarse_on26) + v(coarse_on27) + v(coarse_on28) + v(coarse_on29) + v(coarse_on30) + v(coarse_on31) + v(coarse_on32) + v(coarse_on33) + v(coarse_on34) + v(coarse_on35) + v(coarse_on36) + v(coarse_on37) + v(coarse_on38) + v(coarse_on39) + v(coarse_on40) + v(coarse_on41) + v(coarse_on42) + v(coarse_on43) + v(coarse_on44) + v(coarse_on45) + v(coarse_on46) + v(coarse_on47) + v(coarse_on48) + v(coarse_on49) + v(coarse_on50) + v(coarse_on51) + v(coarse_on52) + v(coarse_on53) + v(coarse_on54) + v(coarse_on55) + v(coarse_on56) + v(coarse_on57) + v(coarse_on58) + v(coarse_on59) + v(coarse_on60) + v(coarse_on61) + v(coarse_on62) + v(coarse_on63)) / v(vin)
let fine_units = (v(fine_on0) + v(fine_on1) + v(fine_on2) + v(fine_on3) + v(fine_on4) + v(fine_on5) + v(fine_on6) + v(fine_on7) + v(fine_on8) + v(fine_on9) + v(fine_on10) + v(fine_on11) + v(fine_on12) + v(fine_on13) + v(fine_on14) + v(fine_on15) + v(fine_on16) + v(fine_on17) + v(fine_on18) + v(fine_on19) + v(fine_on20) + v(fine_on21) + v(fine_on22) + v(fine_on23) + v(fine_on24) + v(fine_on25) + v(fine_on26) + v(fine_on27) + v(fine_on28) + v(fine_on29) + v(fine_on30) + v(fine_on31) + v(fine_on32) + v(fine_on33) + v(fine_on34) + v(fine_on35) + v(fine_on36) + v(fine_on37) + v(fine_on38) + v(fine_on39) + v(fine_on40) + v(fine_on41) + v(fine_on42) + v(fine_on43) + v(fine_on44) + v(fine_on45) + v(fine_on46) + v(fine_on47) + v(fine_on48) + v(fine_on49) + v(fine_on50) + v(fine_on51) + v(fine_on52) + v(fine_on53) + v(fine_on54) + v(fine_on55) + v(fine_on56) + v(fine_on57) + v(fine_on58) + v(fine_on59) + v(fine_on60) + v(fine_on61) + v(fine_on62) + v(fine_on63)) / v(vin)
wrdata load_step.txt v(vout) i(vsupply) i(vload_sense) v(locked) v(clk) coarse_units fine_units
rusage all
.endc
