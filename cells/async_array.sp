* async_array
.include gates.sp

.subckt async_array DROOP1 DROOP2 DROOP3 HOLDA1 HOLDA2 HOLDA3 ENW SEL0 SEL1 SEL2 VIN VOUT VSS
+ ASYNC1 ASYNC2 ASYNC3

* decode the strength class
* disable_j is low while ENW is high and SEL <= j, so the groups of a stronger class are
* always a subset of those of a weaker one
xdecode ENW SEL0 SEL1 SEL2 enw_b disable0 disable1 disable2 disable3 disable4 disable5 disable6
+ VIN VSS class_decoder

* build segment 1, 3.3 mA, following DROOP1
* Fingers by class 0 to 7: 15, 12, 9.5, 8, 6, 4.5, 4, 3. Class 5 takes half a finger (1.5 um),
* because 4 fingers give 2.63 mA at ff, 85 C and 5 give 3.53 mA at ff, 0 C, against a window of
* 2.64 to 3.5 mA. Class 2 serves ss from 1.18 to 1.25 V and ff at 1.1 V, and 10 fingers gave
* 3.57 mA at ss, 85 C, 1.25 V, so it also takes half a finger.
xfront1 DROOP1 HOLDA1 VIN VSS fire1 hold1 async_follow wn=1.5u wp=6u
xstate1 gate1 ASYNC1 VIN VSS inverter
xg1_7 fire1 hold1 enw_b gate1 VIN VOUT VSS async_group fingers=3 width=9u
xg1_6 fire1 hold1 disable6 g1_6 VIN VOUT VSS async_group fingers=1 width=3u
xg1_5 fire1 hold1 disable5 g1_5 VIN VOUT VSS async_group fingers=1 width=1.5u
xg1_4 fire1 hold1 disable4 g1_4 VIN VOUT VSS async_group fingers=1 width=3u
xg1_4h fire1 hold1 disable4 g1_4h VIN VOUT VSS async_group fingers=1 width=1.5u
xg1_3 fire1 hold1 disable3 g1_3 VIN VOUT VSS async_group fingers=2 width=6u
xg1_2 fire1 hold1 disable2 g1_2 VIN VOUT VSS async_group fingers=1 width=3u
xg1_2h fire1 hold1 disable2 g1_2h VIN VOUT VSS async_group fingers=1 width=1.5u
xg1_1 fire1 hold1 disable1 g1_1 VIN VOUT VSS async_group fingers=2 width=6u
xg1_1h fire1 hold1 disable1 g1_1h VIN VOUT VSS async_group fingers=1 width=1.5u
xg1_0 fire1 hold1 disable0 g1_0 VIN VOUT VSS async_group fingers=3 width=9u

* build segment 2, 6.6 mA, following DROOP2
* fingers by class 0 to 7: 32, 25, 20, 17, 12, 10, 8, 6
xfront2 DROOP2 HOLDA2 VIN VSS fire2 hold2 async_follow wn=2u wp=8u
xstate2 gate2 ASYNC2 VIN VSS inverter
xg2_7 fire2 hold2 enw_b gate2 VIN VOUT VSS async_group fingers=6 width=18u
xg2_6 fire2 hold2 disable6 g2_6 VIN VOUT VSS async_group fingers=2 width=6u
xg2_5 fire2 hold2 disable5 g2_5 VIN VOUT VSS async_group fingers=2 width=6u
xg2_4 fire2 hold2 disable4 g2_4 VIN VOUT VSS async_group fingers=2 width=6u
xg2_3 fire2 hold2 disable3 g2_3 VIN VOUT VSS async_group fingers=5 width=15u
xg2_2 fire2 hold2 disable2 g2_2 VIN VOUT VSS async_group fingers=3 width=9u
xg2_1 fire2 hold2 disable1 g2_1 VIN VOUT VSS async_group fingers=5 width=15u
xg2_0 fire2 hold2 disable0 g2_0 VIN VOUT VSS async_group fingers=7 width=21u

* build segment 3, 13.6 mA, latched by DROOP3
* Fingers by class 0 to 7: 65, 52, 41, 35, 25, 20, 16, 12. Its groups have no release PMOS,
* because the latched segment is only turned off by HOLDA3 or ENW, through the enable side.
xfront3 DROOP3 HOLDA3 enw_b VIN VSS fire3 hold3 ASYNC3 async_latch wn=0.6u wp=11u
xg3_7 fire3 hold3 enw_b g3_7 VIN VOUT VSS async_group fingers=12 width=36u release=0
xg3_6 fire3 hold3 disable6 g3_6 VIN VOUT VSS async_group fingers=4 width=12u release=0
xg3_5 fire3 hold3 disable5 g3_5 VIN VOUT VSS async_group fingers=4 width=12u release=0
xg3_4 fire3 hold3 disable4 g3_4 VIN VOUT VSS async_group fingers=5 width=15u release=0
xg3_3 fire3 hold3 disable3 g3_3 VIN VOUT VSS async_group fingers=10 width=30u release=0
xg3_2 fire3 hold3 disable2 g3_2 VIN VOUT VSS async_group fingers=6 width=18u release=0
xg3_1 fire3 hold3 disable1 g3_1 VIN VOUT VSS async_group fingers=11 width=33u release=0
xg3_0 fire3 hold3 disable0 g3_0 VIN VOUT VSS async_group fingers=13 width=39u release=0
.ends async_array

* DROOP drive of a following segment
.subckt async_follow DROOP HOLDA VIN VSS FIRE HOLD wn=1u wp=5u

* invert DROOP
* This is the only load on DROOP (3 fF), skewed toward the asserting edge
xin DROOP droop_b VIN VSS inverter wn=1u wp=0.4u
xfire droop_b FIRE VIN VSS inverter wn={wn} wp={wp} ng={ceil(wp / 4u)}

* buffer HOLDA
xhold1 HOLDA hold_b VIN VSS inverter wn=0.6u wp=1.2u
xhold2 hold_b HOLD VIN VSS inverter wn=1u wp=5u ng=2
.ends async_follow

* DROOP drive of the latched segment
* The latch is a NOR pair whose set side drives FIRE, so DROOP reaches the pass gates through
* as many stages as in a following segment. With DROOP and a clear both high the set side is
* low as well, so every group gates FIRE with HOLD and ENW.
.subckt async_latch DROOP HOLDA ENW_B VIN VSS FIRE HOLD STATE wn=1u wp=5u

* set the latch
* The DROOP devices are the only load on DROOP (3 fF). The weak series PMOS lets set_b rise in
* about 1 ns at ss after DROOP falls, well inside the clock that HOLDA3 stays high for.
xset_n1 set_b DROOP VSS VSS sg13_lv_nmos w=1.3u l=0.13u
xset_n2 set_b q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xset_p1 set_b DROOP set_mid VIN sg13_lv_pmos w=0.3u l=0.13u
xset_p2 set_mid q VIN VIN sg13_lv_pmos w=2u l=0.13u
xreset set_b HOLD ENW_B q VIN VSS nor3
xfire set_b FIRE VIN VSS inverter wn={wn} wp={wp} ng={ceil(wp / 4u)}

* buffer HOLDA
xhold1 HOLDA hold_b VIN VSS inverter wn=0.6u wp=1.2u
xhold2 hold_b HOLD VIN VSS inverter wn=1u wp=5u ng=2

* report the state
xstate1 q state_b VIN VSS inverter
xstate2 state_b STATE VIN VSS inverter
.ends async_latch

* One finger group, with its enable, gate driver and pass fingers
* Fingers are the coarse unit's own (3 um at minimum length), except the two half fingers of
* segment 1.
.subckt async_group FIRE HOLD DISABLE GATE VIN VOUT VSS fingers=1 width=3u release=0.04
.param wn = {0.2 * width + 0.3u}
.param wp = {release * width + 0.3u}
.param wpe = {0.1 * width + 0.3u}

* gate the enable with HOLD
xenable HOLD DISABLE enable VIN VSS nor2 wn={0.1 * width + 0.3u} wp={0.06 * width + 0.6u}

* drive the pass gate
* The pull-down is the fast edge, because a finger reaches half its current only when its gate
* is down to 0.3 V at tt but loses half on the first 0.3 V of a release. The enable NMOS sits
* at the bottom and is 2.5 times wider, since its gate is static and loads no fast node.
xdrive_n1 GATE FIRE mid VSS sg13_lv_nmos w={wn} l=0.13u ng={ceil(wn / 4u)}
xdrive_n2 mid enable VSS VSS sg13_lv_nmos w={2.5 * wn} l=0.13u ng={ceil(2.5 * wn / 4u)}
xdrive_p1 GATE FIRE VIN VIN sg13_lv_pmos w={wp} l=0.13u ng={ceil(wp / 4u)}
xdrive_p2 GATE enable VIN VIN sg13_lv_pmos w={wpe} l=0.13u ng={ceil(wpe / 4u)}

* add the pass fingers
xpass VOUT GATE VIN VIN sg13_lv_pmos w={width} l=0.13u ng={fingers}

* add the estimated gate wiring until drawn
cwire GATE VSS 5f
.ends async_group
