* coarse_unit
.subckt coarse_unit ON VIN VOUT VSS

* gate driver
* small inverter, since the pass gate is about 25 fF with its wire
xdn gate ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdp gate ON VIN VIN sg13_lv_pmos w=0.6u l=0.13u

* pass device
* 12 um at minimum length gives 0.36 mA at ss, 85 C, VIN 1.1 V and V_SD 90 mV
xpass VOUT gate VIN VIN sg13_lv_pmos w=12u l=0.13u ng=4

* estimated gate wiring until drawn
cwire gate VSS 5f
.ends coarse_unit
