* fine_unit
.subckt fine_unit ON VIN VOUT VSS

* gate driver
xdn gate ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdp gate ON VIN VIN sg13_lv_pmos w=0.6u l=0.13u

* pass stack
* Three minimum-length devices in series track the coarse device's short-channel
* behaviour over corners (60 +-2 per coarse unit), where one long device spread 45 to 62.
* 0.55 um keeps 64 fine units at 1.04 to 1.08 coarse units, so a carry leaves no gap.
xpass1 mid1 gate VIN VIN sg13_lv_pmos w=0.55u l=0.13u
xpass2 mid2 gate mid1 VIN sg13_lv_pmos w=0.55u l=0.13u
xpass3 VOUT gate mid2 VIN sg13_lv_pmos w=0.55u l=0.13u

* estimated gate wiring until drawn
cwire gate VSS 5f
.ends fine_unit
