* bleeder
.include gates.sp

.subckt bleeder RISE1 RISE2 RISE3 CLRB1 CLRB2 CLRB3 ENW SEL0 SEL1 SEL2 VIN VOUT VSS
+ BLEED1 BLEED2 BLEED3

* decode the strength class
xdecode ENW SEL0 SEL1 SEL2 enw_b disable0 disable1 disable2 disable3 disable4 disable5 disable6
+ VIN VSS class_decoder

* build segment 1, 1.1 mA
* Sink width by class 0 to 7 in um: 4.61, 3.57, 2.97, 2.82, 2.22, 1.88, 1.57, 1.31. Each class
* is the design current over the current of a 1 um sink at that class's corners. Classes 6 and
* 7 follow the NMOS's own step of 1.2 per class over classes 0 to 5, not the PMOS's 1.27.
xfront1 RISE1 CLRB1 enw_b VIN VSS fire1 clear1 BLEED1 bleeder_latch
xg1_7 fire1 clear1 enw_b VIN VOUT VSS bleeder_group width=1.31u
xg1_6 fire1 clear1 disable6 VIN VOUT VSS bleeder_group width=0.26u
xg1_5 fire1 clear1 disable5 VIN VOUT VSS bleeder_group width=0.31u
xg1_4 fire1 clear1 disable4 VIN VOUT VSS bleeder_group width=0.34u
xg1_3 fire1 clear1 disable3 VIN VOUT VSS bleeder_group width=0.6u
xg1_2 fire1 clear1 disable2 VIN VOUT VSS bleeder_group width=0.15u
xg1_1 fire1 clear1 disable1 VIN VOUT VSS bleeder_group width=0.6u
xg1_0 fire1 clear1 disable0 VIN VOUT VSS bleeder_group width=1.04u

* build segment 2, 3.3 mA
* width by class 0 to 7 in um: 13.84, 10.71, 8.72, 8.47, 6.66, 5.64, 4.70, 3.92
xfront2 RISE2 CLRB2 enw_b VIN VSS fire2 clear2 BLEED2 bleeder_latch
xg2_7 fire2 clear2 enw_b VIN VOUT VSS bleeder_group width=3.92u
xg2_6 fire2 clear2 disable6 VIN VOUT VSS bleeder_group width=0.78u
xg2_5 fire2 clear2 disable5 VIN VOUT VSS bleeder_group width=0.94u
xg2_4 fire2 clear2 disable4 VIN VOUT VSS bleeder_group width=1.02u
xg2_3 fire2 clear2 disable3 VIN VOUT VSS bleeder_group width=1.81u
xg2_2 fire2 clear2 disable2 VIN VOUT VSS bleeder_group width=0.25u
xg2_1 fire2 clear2 disable1 VIN VOUT VSS bleeder_group width=1.99u
xg2_0 fire2 clear2 disable0 VIN VOUT VSS bleeder_group width=3.13u

* build segment 3, 18.1 mA
* width by class 0 to 7 in um: 75.9, 58.77, 47.83, 46.4, 36.54, 30.96, 25.8, 21.5
xfront3 RISE3 CLRB3 enw_b VIN VSS fire3 clear3 BLEED3 bleeder_latch wn=1.5u wp=5u
xg3_7 fire3 clear3 enw_b VIN VOUT VSS bleeder_group width=21.5u
xg3_6 fire3 clear3 disable6 VIN VOUT VSS bleeder_group width=4.3u
xg3_5 fire3 clear3 disable5 VIN VOUT VSS bleeder_group width=5.16u
xg3_4 fire3 clear3 disable4 VIN VOUT VSS bleeder_group width=5.58u
xg3_3 fire3 clear3 disable3 VIN VOUT VSS bleeder_group width=9.86u
xg3_2 fire3 clear3 disable2 VIN VOUT VSS bleeder_group width=1.43u
xg3_1 fire3 clear3 disable1 VIN VOUT VSS bleeder_group width=10.94u
xg3_0 fire3 clear3 disable0 VIN VOUT VSS bleeder_group width=17.13u
.ends bleeder

* Latch of one segment
* A NOR pair whose set side drives FIRE, as in the async array's latched segment. With RISE
* and a clear both high the set side is low as well, so every group gates FIRE with CLEAR and
* ENW.
.subckt bleeder_latch RISE CLRB ENW_B VIN VSS FIRE CLEAR STATE wn=0.6u wp=2u

* set the latch
* RISE sees 2.9 fF of it
xset RISE q set_b VIN VSS nor2 wn=1.5u wp=0.6u
xreset set_b CLEAR ENW_B q VIN VSS nor3
xfire set_b FIRE VIN VSS inverter wn={wn} wp={wp}

* buffer CLRB
xclear1 CLRB clear_b VIN VSS inverter
xclear2 clear_b CLEAR VIN VSS inverter wn=1u wp=2u

* report the state
xstate1 q state_b VIN VSS inverter
xstate2 state_b STATE VIN VSS inverter
.ends bleeder_latch

* One group, with its enable, gate driver and sink
.subckt bleeder_group FIRE CLEAR DISABLE VIN VOUT VSS width=1u

* gate the enable with CLEAR
xenable CLEAR DISABLE enable VIN VSS nor2

* drive the sink gate
xnand FIRE enable gate_b VIN VSS nand2 wn={0.1 * width + 0.3u} wp={0.05 * width + 0.3u}
+ ng={ceil(width / 20u)}
xdrive gate_b gate VIN VSS inverter wn={0.08 * width + 0.3u} wp={0.25 * width + 0.4u}
+ ng={ceil(width / 12u)}

* add the sink, in fingers of at most 2 um
xsink VOUT gate VSS VSS sg13_lv_nmos w={width} l=0.13u ng={ceil(width / 2u)}

* add the estimated gate wiring until drawn
cwire gate VSS 5f
.ends bleeder_group
