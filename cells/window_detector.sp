* window_detector
.subckt window_droop TAP D D3 CLAMP VREF PRESET ENWB VIN VSS DROOP

* first stage
* Two replica copies, about 30 uA at tt. The input and load areas (1.9 and 4.8 um2) set the
* offset, and the clamp, not a smaller device, buys the speed.
xin X TAP VIN VIN sg13_lv_pmos w=3.2u l=0.6u ng=8
xld X D VSS VSS sg13_lv_nmos w=2.4u l=2u ng=4

* clamp
* Holds X about 100 mV below D while V_OUT is inside the window, so a crossing only has to lift
* X by that much instead of from near VSS. At X = D it carries the same small current as the
* replica's clamp diode, which the load mirrors, so the trip point stays at TAP = VREF.
xclamp VIN CLAMP X VSS sg13_lv_nmos w=0.6u l=0.5u

* preset
* X starts at VIN in power-down and D settles slowly after ENA, so X is pulled to VSS from ENA
* until ENW and then rises to the clamp level from below, before the outputs arm. Without it
* DROOP1 pulsed to 0.26 V as ENW rose at ss, 85 C.
xpreset X PRESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* second stage
* a copy of the third replica, so it balances at X = D and pulls down hard on a droop
xgain Y X VSS VSS sg13_lv_nmos w=0.3u l=0.3u
xload Y D3 VIN VIN sg13_lv_pmos w=1.2u l=0.2u ng=2

* hysteresis
* A weak pull-up on X while asserted holds DROOP until V_OUT is about 15 mV back. The switch
* takes the full-swing output, because Y sits near mid-rail at the trip point and would turn
* it on early.
xhsrc H VREF VIN VIN sg13_lv_pmos w=0.3u l=3u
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
* One replica copy, 15 uA at tt. The load also mirrors the replica clamp's 1.5%, which moves
* RISE about 3 mV inward. A clamp here would hold X back as RISE asserts, and with a current
* source in its place RISE took 2.09 ns at ss, 85 C.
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

* delay the arming edge
* A weak pull-down on 24 fF delays arming, and disarming is immediate. Releasing the presets at
* ENW lifts three X nodes together, their loads leave triode and kick D by about 30 mV, and at
* ff, 85 C that pulled a RISE first stage past its trip for a few ns.
xdln1 arm_b ENW VSS VSS sg13_lv_nmos w=0.15u l=8u
xdlp1 arm_b ENW VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xdlc arm_b VSS cap_cmim w=4u l=4u
xdln2 arm arm_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdlp2 arm arm_b VIN VIN sg13_lv_pmos w=0.6u l=0.13u

* arm the outputs
xwn1 ENWB ENA w1 VSS sg13_lv_nmos w=0.6u l=0.13u
xwn2 w1 ENW w2 VSS sg13_lv_nmos w=0.6u l=0.13u
xwn3 w2 arm VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xwp1 ENWB ENA VIN VIN sg13_lv_pmos w=0.3u l=0.13u
xwp2 ENWB ENW VIN VIN sg13_lv_pmos w=0.3u l=0.13u
xwp3 ENWB arm VIN VIN sg13_lv_pmos w=0.3u l=0.13u

* preset the DROOP first stages from ENA to ENW
xpn1 PRESET ENAB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpn2 PRESET ENW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpp1 p1 ENW VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xpp2 PRESET ENAB p1 VIN sg13_lv_pmos w=0.6u l=0.13u

* replica
* A copy of a RISE first stage. Its enable switch is a wide transmission gate on the drain side,
* where the drop barely moves the current. VREF then drives the gate directly, and no charge is
* dumped on it at ENA.
xrepp r1 VREF VIN VIN sg13_lv_pmos w=1.6u l=0.6u ng=4
xrepsn r1 ENA D VSS sg13_lv_nmos w=8u l=0.13u ng=4
xrepsp r1 ENAB D VIN sg13_lv_pmos w=8u l=0.13u ng=4
xrepn D D VSS VSS sg13_lv_nmos w=1.2u l=2u ng=2
xdoff D ENAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* clamp bias
* About 0.2 uA at tt, 1.5% of the replica, into a diode that sits on D. The clamps copy its
* Vgs, so each carries its share of that current at X = D and the mirror cancels it. A larger
* current raises the clamp level but takes first-stage gain.
xcsw c1 ENAB VIN VIN sg13_lv_pmos w=0.3u l=0.13u
xcs CLAMP VREF c1 VIN sg13_lv_pmos w=0.15u l=4u
xcr CLAMP CLAMP D VSS sg13_lv_nmos w=0.3u l=0.5u
xcoff CLAMP ENAB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* second replica, for the RISE second stages
* one finger each, half a second stage. The enable switch is on the drain side.
xrep2p r2 D VIN VIN sg13_lv_pmos w=0.3u l=0.2u
xrep2s r2 ENA D2 VSS sg13_lv_nmos w=1u l=0.13u
xrep2n D2 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
xd2off D2 ENAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* third replica, for the DROOP second stages
* An exact copy of a second stage, about 12 uA at tt. A half copy with a 0.15 um NMOS ran its
* narrow device at another threshold, so at ff, 85 C the second stages balanced 65 mV above D
* and DROOP set 17 to 21 mV late.
xrep3n D3 D VSS VSS sg13_lv_nmos w=0.3u l=0.3u
xrep3p D3 D3 VIN VIN sg13_lv_pmos w=1.2u l=0.2u ng=2
xd3off D3 ENA VIN VIN sg13_lv_pmos w=0.3u l=0.13u

* bias decoupling
* A fast V_OUT ramp swings every X node the same way, and the first-stage loads couple that
* into D. The caps stay small, because D must settle within the two clocks between ENA and
* ENW at ss, 0 C.
xcd D VSS cap_cmim w=8u l=8u
xcd2 D2 VSS cap_cmim w=8u l=8u

* windows
xdroop1 TAPL1 D D3 CLAMP VREF PRESET ENWB VIN VSS DROOP1 window_droop
xdroop2 TAPL2 D D3 CLAMP VREF PRESET ENWB VIN VSS DROOP2 window_droop
xdroop3 TAPL3 D D3 CLAMP VREF PRESET ENWB VIN VSS DROOP3 window_droop
xrise1 TAPH1 D D2 ENAB ENWB VIN VSS RISE1 window_rise
xrise2 TAPH2 D D2 ENAB ENWB VIN VSS RISE2 window_rise
xrise3 TAPH3 D D2 ENAB ENWB VIN VSS RISE3 window_rise
.ends window_detector
