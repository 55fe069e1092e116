* strength_monitor
.subckt strength_monitor_comparator TAP D D2 ENS ENSB VIN VSS STR

* first stage
* A copy of the bias replica, so it balances at TAP = VREF. About 4 um2 a device keeps the
* code right in 59 of 60 mismatch samples, and larger ones slowed settling at ss past 100 ns.
xins S ENSB VIN VIN sg13_lv_pmos w=2u l=0.5u
xin X TAP S VIN sg13_lv_pmos w=1.4u l=2.8u
xld X D VSS VSS sg13_lv_nmos w=1u l=4u
xxoff X ENSB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* second stage
* A copy of the second replica, so it balances at X = D. The load has a drain switch for the
* leakage reason given at the mirror.
xgain Y X VIN VIN sg13_lv_pmos w=0.3u l=1u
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
* Twelve pass fingers of 0.9 um in series, gates at VSS while enabled, 14 uA at tt. The
* stack keeps the pass device's channel length and separates the process corners better
* than one finger. Four fingers of 0.3 um spread the taps twice as much under mismatch.
xrep1 r1 ENSB VIN VIN sg13_lv_pmos w=0.9u l=0.13u
xrep2 r2 ENSB r1 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep3 r3 ENSB r2 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep4 r4 ENSB r3 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep5 r5 ENSB r4 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep6 r6 ENSB r5 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep7 r7 ENSB r6 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep8 r8 ENSB r7 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep9 r9 ENSB r8 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep10 r10 ENSB r9 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep11 r11 ENSB r10 VIN sg13_lv_pmos w=0.9u l=0.13u
xrep12 M ENSB r11 VIN sg13_lv_pmos w=0.9u l=0.13u

* mirror
* Each output carries half the replica current. Long devices of 8 um2, since the outputs sit
* at VREF, the diode at 0.47 to 0.53 V, and their mismatch goes straight into the code. The
* outputs have a drain switch, because with the taps at VIN while disabled a long lv NMOS
* leaks about 8 nA/um at ff, 85 C.
xmd M M VSS VSS sg13_lv_nmos w=4u l=4u ng=2
xmoff M ENSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmo0 m0 M VSS VSS sg13_lv_nmos w=2u l=4u
xms0a TAP0 ENS ms0 VSS sg13_lv_nmos w=0.3u l=0.13u
xms0b ms0 ENS m0 VSS sg13_lv_nmos w=0.3u l=0.13u
xmo1 m1 M VSS VSS sg13_lv_nmos w=2u l=4u
xms1a TAP1 ENS ms1 VSS sg13_lv_nmos w=0.3u l=0.13u
xms1b ms1 ENS m1 VSS sg13_lv_nmos w=0.3u l=0.13u

* tap dividers
* A tap trips at I R = a VIN - VREF, with a = 0.613 for STR0 and 0.655 for STR1, so the
* threshold grows with VIN as the replica current does. The lengths were fitted to the mirror
* current at ss, tt and ff, 0 to 85 C and 1.1 to 1.32 V with the corner's own rppd.
xra0 VIN TAP0 VSS rppd w=0.5u l=122.6u
xrb0 TAP0 bottom VSS rppd w=0.5u l=193.9u
xra1 VIN TAP1 VSS rppd w=0.5u l=120.9u
xrb1 TAP1 bottom VSS rppd w=0.5u l=229.8u
* The switch is a stack of two, which drops 3.5 to 5.5 mV and leaks about 1 nA at ff, 85 C.
xsw1 bottom ENS s1 VSS sg13_lv_nmos w=3u l=0.13u ng=2
xsw2 s1 ENS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* estimated tap wiring until drawn
cw0 TAP0 VSS 2f
cw1 TAP1 VSS 2f

* bias replica
* VREF drives the gate directly, 0.9 to 5.9 uA. The enable switch sits at the source, and
* every first stage has the same one, so their drops match.
xbs bs ENSB VIN VIN sg13_lv_pmos w=2u l=0.5u
xbp D VREF bs VIN sg13_lv_pmos w=1.4u l=2.8u
xbd D D VSS VSS sg13_lv_nmos w=1u l=4u
xdoff D ENSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* second replica
* 1.2 to 4 uA, and a wide diode keeps D2 near 0.4 V, where the NMOS switch passes it
xb2p b2 D VIN VIN sg13_lv_pmos w=0.3u l=1u
xb2s1 b2 ENS b2s VSS sg13_lv_nmos w=1u l=0.13u
xb2s2 b2s ENS D2 VSS sg13_lv_nmos w=1u l=0.13u
xb2d D2 D2 VSS VSS sg13_lv_nmos w=0.6u l=0.5u
xd2off D2 ENSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* comparators
xcmp0 TAP0 D D2 ENS ENSB VIN VSS STR0 strength_monitor_comparator
xcmp1 TAP1 D D2 ENS ENSB VIN VSS STR1 strength_monitor_comparator
.ends strength_monitor
