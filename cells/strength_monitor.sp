* strength_monitor
.subckt strength_monitor_comparator TAP D D2 ENS ENSB VIN VSS STR

* first stage
* a copy of the bias replica, so it balances at TAP = VREF
xin X TAP VIN VIN sg13_lv_pmos w=0.5u l=2u
xld X D VSS VSS sg13_lv_nmos w=1u l=1u
xxoff X ENSB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* second stage
* A copy of the second replica, so it balances at X = D. The load has a drain switch for the
* leakage reason given at the mirror.
xgain Y X VIN VIN sg13_lv_pmos w=0.15u l=1u
xls1 Y ENS ls VSS sg13_lv_nmos w=1u l=0.13u
xls2 ls ENS load VSS sg13_lv_nmos w=1u l=0.13u
xload load D2 VSS VSS sg13_lv_nmos w=0.6u l=0.5u

* output
* strong NMOS puts the trip point near D2, which tracks it over corners
xthn STR Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xthp STR Y VIN VIN sg13_lv_pmos w=0.15u l=0.3u
.ends strength_monitor_comparator

.subckt strength_monitor VIN VSS VREF ENS STR0 STR1

* enable
* small, it drives gates only
xensn ENSB ENS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xensp ENSB ENS VIN VIN sg13_lv_pmos w=0.6u l=0.13u

* replica finger
* Four pass fingers of 0.3 um in series, gates at VSS while enabled. The stack keeps the pass
* device's channel length and separates the process corners better than one finger.
xrep1 r1 ENSB VIN VIN sg13_lv_pmos w=0.3u l=0.13u
xrep2 r2 ENSB r1 VIN sg13_lv_pmos w=0.3u l=0.13u
xrep3 r3 ENSB r2 VIN sg13_lv_pmos w=0.3u l=0.13u
xrep4 M ENSB r3 VIN sg13_lv_pmos w=0.3u l=0.13u

* mirror
* Each output carries half the replica current. Long devices, since the outputs sit at VREF
* and the diode at 0.48 to 0.59 V. The outputs have a drain switch, because with the taps at
* VIN while disabled a long lv NMOS leaks about 8 nA/um at ff, 85 C.
xmd M M VSS VSS sg13_lv_nmos w=2u l=2u ng=2
xmoff M ENSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmo0 m0 M VSS VSS sg13_lv_nmos w=1u l=2u
xms0a TAP0 ENS ms0 VSS sg13_lv_nmos w=0.3u l=0.13u
xms0b ms0 ENS m0 VSS sg13_lv_nmos w=0.3u l=0.13u
xmo1 m1 M VSS VSS sg13_lv_nmos w=1u l=2u
xms1a TAP1 ENS ms1 VSS sg13_lv_nmos w=0.3u l=0.13u
xms1b ms1 ENS m1 VSS sg13_lv_nmos w=0.3u l=0.13u

* tap dividers
* A tap trips at I R = a VIN - VREF, with a = 0.595 for STR0 and 0.638 for STR1, so the
* threshold grows with VIN as the replica current does. The lengths were fitted to the mirror
* current at ss, tt and ff, 0 to 85 C and 1.1 to 1.32 V with the corner's own rppd.
xra0 VIN TAP0 VSS rppd w=0.5u l=112.6u
xrb0 TAP0 bottom VSS rppd w=0.5u l=165.6u
xra1 VIN TAP1 VSS rppd w=0.5u l=111.9u
xrb1 TAP1 bottom VSS rppd w=0.5u l=196.9u
* The switch is a stack of two, which drops 4 to 6 mV and leaks about 1 nA at ff, 85 C.
xsw1 bottom ENS s1 VSS sg13_lv_nmos w=3u l=0.13u ng=2
xsw2 s1 ENS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* estimated tap wiring until drawn
cw0 TAP0 VSS 2f
cw1 TAP1 VSS 2f

* bias replica
* VREF drives the gate directly, with the enable switch on the drain side. 0.5 to 3.6 uA, and
* D stays near 0.35 V, so the NMOS switch passes it with a few mV of drop.
xbp b VREF VIN VIN sg13_lv_pmos w=0.5u l=2u
xbs1 b ENS bs VSS sg13_lv_nmos w=1.5u l=0.13u
xbs2 bs ENS D VSS sg13_lv_nmos w=1.5u l=0.13u
xbd D D VSS VSS sg13_lv_nmos w=1u l=1u
xdoff D ENSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* second replica
* 0.9 to 4 uA, and a wide diode keeps D2 near 0.4 V for the same reason
xb2p b2 D VIN VIN sg13_lv_pmos w=0.15u l=1u
xb2s1 b2 ENS b2s VSS sg13_lv_nmos w=1u l=0.13u
xb2s2 b2s ENS D2 VSS sg13_lv_nmos w=1u l=0.13u
xb2d D2 D2 VSS VSS sg13_lv_nmos w=0.6u l=0.5u
xd2off D2 ENSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* comparators
xcmp0 TAP0 D D2 ENS ENSB VIN VSS STR0 strength_monitor_comparator
xcmp1 TAP1 D D2 ENS ENSB VIN VSS STR1 strength_monitor_comparator
.ends strength_monitor
