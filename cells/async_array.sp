* async_array
.include gates.sp

.subckt async_array DROOP1 DROOP2 DROOP3 RISE1 CLRA1 CLRA2 CLRA3 ENW RANGE0 RANGE1 VIN VOUT VSS
+ ASYNC1 ASYNC2 ASYNC3

* range decode
* Group a is on at every entry, b below RANGE 3 and c at RANGE 0 and 1, so a segment
* carries about the same current at V_DO + 100 mV whatever VIN is.
xenb RANGE0 RANGE1 en_b VIN VSS nand2
xenc RANGE1 en_c VIN VSS inverter
xenwb ENW enw_b VIN VSS inverter

* segment 1, 0.5 coarse units at RANGE 0
* Kept below the lightest load, because a segment much stronger than the error it
* corrects throws V_OUT into the opposite window and async and bleeder take turns.
xseg1 DROOP1 RISE1 CLRA1 enw_b en_b en_c VIN VOUT VSS ASYNC1 async_segment
+ wa=3u nga=1 wb=1.5u ngb=1 wc=1.5u ngc=1

* segment 2, 13 coarse units at RANGE 0
* Group b is large, so at tt (RANGE 2) segments 1 and 2 give 9.6 units before V_OUT reaches -150 mV
xseg2 DROOP2 RISE1 CLRA2 enw_b en_b en_c VIN VOUT VSS ASYNC2 async_segment
+ wa=63u nga=21 wb=48u ngb=16 wc=45u ngc=15

* segment 3, 18 coarse units at RANGE 0
xseg3 DROOP3 RISE1 CLRA3 enw_b en_b en_c VIN VOUT VSS ASYNC3 async_segment
+ wa=90u nga=30 wb=24u ngb=8 wc=102u ngc=34
.ends async_array

* One latched segment. Fingers are 3 um at minimum length, the coarse unit's own.
* The segments add up to 31.5 coarse units at RANGE 0, so all of them give
* 22 mA at ss, 85 C, VIN 1.1 V and V_SD 200 mV.
.subckt async_segment SET RISE CLEAR ENW_B EN_B EN_C VIN VOUT VSS STATE
+ wa=24u nga=8 wb=6u ngb=2 wc=24u ngc=8

* reset-dominant latch
* Q is taken for the drivers, never QB, because with SET and a clear both high only
* Q is low, and the controller clears a segment whose weight it has just counted.
xreset_n RISE CLEAR ENW_B reset_n VIN VSS nor3
xreset reset_n reset VIN VSS inverter
xq reset q_b q VIN VSS nor2 wn=0.6u wp=2.4u
xq_b SET q q_b VIN VSS nor2 wn=0.6u wp=1.2u

* state to the controller
xstate1 q state_b VIN VSS inverter
xstate2 state_b STATE VIN VSS inverter

* group a
* The final inverters are about 1/20 of the group width, so each gate falls in
* about 100 ps at tt.
xpre_a q VIN pre_a VIN VSS nand2
xmid_a pre_a mid_a VIN VSS inverter wn=1u wp=2u
xdrv_a mid_a gate_a VIN VSS inverter wn={wa/20} wp={wa/10}
xpass_a VOUT gate_a VIN VIN sg13_lv_pmos w={wa} l=0.13u ng={nga}

* group b
xpre_b q EN_B pre_b VIN VSS nand2
xmid_b pre_b mid_b VIN VSS inverter wn=0.5u wp=1u
xdrv_b mid_b gate_b VIN VSS inverter wn={wb/20} wp={wb/10}
xpass_b VOUT gate_b VIN VIN sg13_lv_pmos w={wb} l=0.13u ng={ngb}

* group c
xpre_c q EN_C pre_c VIN VSS nand2
xmid_c pre_c mid_c VIN VSS inverter wn=1u wp=2u
xdrv_c mid_c gate_c VIN VSS inverter wn={wc/20} wp={wc/10}
xpass_c VOUT gate_c VIN VIN sg13_lv_pmos w={wc} l=0.13u ng={ngc}

* estimated gate wiring until drawn
cwire_a gate_a VSS 5f
cwire_b gate_b VSS 5f
cwire_c gate_c VSS 5f
.ends async_segment
