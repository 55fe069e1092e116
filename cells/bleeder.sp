* bleeder
.include gates.sp

.subckt bleeder RISE1 RISE2 RISE3 DROOP1 CLRB1 CLRB2 CLRB3 ENW RANGE0 RANGE1 VIN VOUT VSS
+ BLEED1 BLEED2 BLEED3

* range decode
* Group b adds about 30% below RANGE 2, so the rating holds at VIN 1.1 V.
xenb RANGE1 en_b VIN VSS inverter
xenwb ENW enw_b VIN VSS inverter

* segment 1, weight 1
* 0.9 um sinks 0.38 mA at tt and 1.2 V, below the lightest load, so that a release
* into 0.5 mA is not answered by more current than the array carries
xseg1 RISE1 DROOP1 CLRB1 enw_b en_b VIN VOUT VSS BLEED1 bleeder_segment
+ wa=0.9u nga=1 wb=0.3u ngb=1

* segment 2, weight 3
xseg2 RISE2 DROOP1 CLRB2 enw_b en_b VIN VOUT VSS BLEED2 bleeder_segment
+ wa=2.7u nga=1 wb=0.9u ngb=1

* segment 3, the rest of the rating
* All segments give 69 um, 22 mA at ss, 85 C, 1.2 V, and 90 um at VIN 1.1 V
xseg3 RISE3 DROOP1 CLRB3 enw_b en_b VIN VOUT VSS BLEED3 bleeder_segment
+ wa=65.4u nga=18 wb=19.8u ngb=6
.ends bleeder

* One latched NMOS segment, minimum length.
.subckt bleeder_segment SET DROOP CLEAR ENW_B EN_B VIN VOUT VSS STATE
+ wa=3.3u nga=1 wb=1.1u ngb=1

* reset-dominant latch
xreset_n DROOP CLEAR ENW_B reset_n VIN VSS nor3
xreset reset_n reset VIN VSS inverter
xq reset q_b q VIN VSS nor2 wn=0.6u wp=2.4u
xq_b SET q q_b VIN VSS nor2 wn=0.6u wp=1.2u

* state to the controller
xstate1 q state_b VIN VSS inverter
xstate2 state_b STATE VIN VSS inverter

* group a
* The final inverter's PMOS is 1/10 of the group width, so the gate rises in about 100 ps
xpre_a q VIN pre_a VIN VSS nand2 wn=1.2u wp=1.2u
xdrv_a pre_a gate_a VIN VSS inverter wn={wa/20} wp={wa/10}
xsink_a VOUT gate_a VSS VSS sg13_lv_nmos w={wa} l=0.13u ng={nga}

* group b
xpre_b q EN_B pre_b VIN VSS nand2
xdrv_b pre_b gate_b VIN VSS inverter wn={wb/20+0.3u} wp={wb/10+0.3u}
xsink_b VOUT gate_b VSS VSS sg13_lv_nmos w={wb} l=0.13u ng={ngb}

* estimated gate wiring until drawn
cwire_a gate_a VSS 5f
cwire_b gate_b VSS 5f
.ends bleeder_segment
