* window_detector
.subckt window_droop TAP D D3 VREF ENWB VIN VSS DROOP

* first stage
* About 15 uA at tt. 1 and 2.4 um2 hold the offset near 5 mV sigma at the tap, and 0.6 um
* length keeps X small enough for 1.1 to 1.5 ns at tt. 0.2 um devices were twice as fast but
* spread the thresholds by 24 mV sigma at the tap.
xin X TAP VIN VIN sg13_lv_pmos w=1.6u l=0.6u ng=4
xld X D VSS VSS sg13_lv_nmos w=1.2u l=2u ng=2

* second stage
* a copy of the third replica, so it balances at X = D and pulls down hard on a droop
xgain Y X VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=2
xload Y D3 VIN VIN sg13_lv_pmos w=1.2u l=0.2u ng=4

* hysteresis
* A weak pull-up on X while asserted holds DROOP until V_OUT is about 15 mV back. The switch
* takes the full-swing output, because Y sits near mid-rail at the trip point and would turn
* it on early, which moved the set point 10 mV inward at ff, 85 C.
xhsrc H VREF VIN VIN sg13_lv_pmos w=0.15u l=3u
xhsw X HB H VIN sg13_lv_pmos w=0.15u l=0.13u
xhbn HB DROOP VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xhbp HB DROOP VIN VIN sg13_lv_pmos w=0.15u l=0.5u

* output gate
* NOR with a wide pull-up, since the rising edge asserts DROOP
xop1 DROOP Y o1 VIN sg13_lv_pmos w=0.6u l=0.13u
xop2 o1 ENWB VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xon1 DROOP Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xon2 DROOP ENWB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends window_droop

.subckt window_rise TAP D D2 ENAB ENWB VIN VSS RISE

* first stage
xin X TAP VIN VIN sg13_lv_pmos w=1.6u l=0.6u ng=4
xld X D VSS VSS sg13_lv_nmos w=1.2u l=2u ng=2

* second stage
* a copy of the second replica, so it balances at X = D and pulls up hard as X falls
xgain Y X VIN VIN sg13_lv_pmos w=0.6u l=0.2u ng=2
xload Y D2 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
xyoff Y ENAB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* hysteresis
* The switch sits on the X side, so the source node is held at VSS and dumps no charge onto X.
* It takes RISE for the reason given in window_droop.
xhsw X RISE H VSS sg13_lv_nmos w=0.15u l=0.13u
xhsrc H D VSS VSS sg13_lv_nmos w=0.15u l=12u

* output gate
xinvn YB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinvp YB Y VIN VIN sg13_lv_pmos w=0.15u l=0.13u
xop1 RISE YB o1 VIN sg13_lv_pmos w=0.6u l=0.13u
xop2 o1 ENWB VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xon1 RISE YB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xon2 RISE ENWB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends window_rise

.subckt window_detector VIN VSS VREF ENA ENW TAPL1 TAPL2 TAPL3 TAPH1 TAPH2 TAPH3 DROOP1 DROOP2 DROOP3 RISE1 RISE2 RISE3

* enables
xenan ENAB ENA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xenap ENAB ENA VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xwn1 ENWB ENA w1 VSS sg13_lv_nmos w=0.6u l=0.13u
xwn2 w1 ENW VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xwp1 ENWB ENA VIN VIN sg13_lv_pmos w=0.3u l=0.13u
xwp2 ENWB ENW VIN VIN sg13_lv_pmos w=0.3u l=0.13u

* replica
* A copy of every first stage. Its enable switch is a wide transmission gate on the drain side,
* where the drop barely moves the current. VREF then drives the gate directly, and no charge is
* dumped on it at ENA.
xrepp r1 VREF VIN VIN sg13_lv_pmos w=1.6u l=0.6u ng=4
xrepsn r1 ENA D VSS sg13_lv_nmos w=8u l=0.13u ng=4
xrepsp r1 ENAB D VIN sg13_lv_pmos w=8u l=0.13u ng=4
xrepn D D VSS VSS sg13_lv_nmos w=1.2u l=2u ng=2
xdoff D ENAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* second replica, for the RISE second stages
* one finger each, half a second stage. The enable switch is on the drain side.
xrep2p r2 D VIN VIN sg13_lv_pmos w=0.3u l=0.2u
xrep2s r2 ENA D2 VSS sg13_lv_nmos w=1u l=0.13u
xrep2n D2 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
xd2off D2 ENAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* third replica, for the DROOP second stages
* A wide PMOS diode keeps D3 above the NOR threshold at every corner. With a single finger D3
* fell to 0.37 V at ff, 85 C and DROOP set 12 mV early. The 0.5 um NMOS tracks the first-stage
* load, where a 0.2 um one fell to 0.5 uA at ss, 0 C and left D3 settling for 100 ns. It carries
* no current once D is pulled down.
xrep3n D3 D VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=2
xrep3p D3 D3 VIN VIN sg13_lv_pmos w=1.2u l=0.2u ng=4
xd3off D3 ENA VIN VIN sg13_lv_pmos w=0.3u l=0.13u

* bias decoupling
* A fast V_OUT ramp swings every X node the same way, and the first-stage loads couple that
* into D, which slows the windows that trip later on the same ramp. The caps are kept small
* because D and D3 must settle within the two clocks between ENA and ENW. With 600 fF, D took
* 150 ns at ss, 0 C and every DROOP window asserted at wake-up. D3 gets no cap for the same
* reason.
xcd D VSS cap_cmim w=8u l=8u
xcd2 D2 VSS cap_cmim w=8u l=8u

* windows
xdroop1 TAPL1 D D3 VREF ENWB VIN VSS DROOP1 window_droop
xdroop2 TAPL2 D D3 VREF ENWB VIN VSS DROOP2 window_droop
xdroop3 TAPL3 D D3 VREF ENWB VIN VSS DROOP3 window_droop
xrise1 TAPH1 D D2 ENAB ENWB VIN VSS RISE1 window_rise
xrise2 TAPH2 D D2 ENAB ENWB VIN VSS RISE2 window_rise
xrise3 TAPH3 D D2 ENAB ENWB VIN VSS RISE3 window_rise
.ends window_detector
