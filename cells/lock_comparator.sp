* lock_comparator
.subckt lock_comparator VIN VSS CLK FB VREF ENA UP

* buffer the clock
* reset is high while CLK is high or ENA is low, so the latch fires on the falling edge
* minimum inverter, it drives only the NOR and the supply switch
xenable_n enable_bar ENA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xenable_p enable_bar ENA VIN VIN sg13_lv_pmos w=0.6u l=0.13u
* NOR with its series PMOS at 1.2 um for a rise close to its fall
xgate_n1 reset_bar CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgate_n2 reset_bar enable_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgate_p1 gate_mid enable_bar VIN VIN sg13_lv_pmos w=1.2u l=0.13u
xgate_p2 reset_bar CLK gate_mid VIN sg13_lv_pmos w=1.2u l=0.13u
* driver for the tail gate and the four reset switches, about 8 fF
xdrive_n reset reset_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xdrive_p reset reset_bar VIN VIN sg13_lv_pmos w=1.2u l=0.13u

* switch the preamplifier supply
* 1 um drops 5 to 8 mV at the preamplifier's 2 to 6 uA
xsupply amp_supply enable_bar VIN VIN sg13_lv_pmos w=1u l=0.13u

* preamplify FB against VREF
* The static preamplifier keeps the latch's kickback off FB. Without it the kick on the
* 0.5 pF FB filter against the 2 pF on VREF gave a 7.7 mV offset at V_OUT.
* 75 kOhm tail, 2.1 uA at ss_cold, 3.9 uA at tt and 6.1 uA at ff_cold
xamp_tail amp_supply amp_tail VSS rppd w=0.5u l=144u
* 16 um x 1 um for a pair sigma near 0.8 mV, and wide enough to run near weak inversion for gain
xin_fb amp_fb FB amp_tail VIN sg13_lv_pmos w=16u l=1u ng=4
xin_ref amp_ref VREF amp_tail VIN sg13_lv_pmos w=16u l=1u ng=4
* 225 kOhm loads, 1.5 times the tail, so the outputs sit at 1.5 tail drops (0.25 to 0.6 V)
* and the gain tracks that drop, 7 at ss_cold, 9.4 at tt and 12 at ff_cold
xload_fb amp_fb VSS VSS rppd w=0.5u l=432u
xload_ref amp_ref VSS VSS rppd w=0.5u l=432u

* sense the preamplifier on the falling edge
* tail switch, wide enough for a 0.7 ns decision at tt
xtail tail reset VIN VIN sg13_lv_pmos w=1u l=0.13u
* 2 um2 sense pair, a 2.2 mV sigma that the preamplifier gain brings to about 0.25 mV at FB
xsense_up drain_up amp_ref tail VIN sg13_lv_pmos w=4u l=0.5u
xsense_down drain_down amp_fb tail VIN sg13_lv_pmos w=4u l=0.5u

* regenerate
* twice minimum length for matching, still regenerating within 1 ns at ss_hot
xlatch_p_up out_up out_down drain_up VIN sg13_lv_pmos w=1u l=0.26u
xlatch_p_down out_down out_up drain_down VIN sg13_lv_pmos w=1u l=0.26u
xlatch_n_up out_up out_down VSS VSS sg13_lv_nmos w=1u l=0.26u
xlatch_n_down out_down out_up VSS VSS sg13_lv_nmos w=1u l=0.26u

* reset the latch nodes
* minimum switches, since reset lasts 10 ns
xreset_drain_up drain_up reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xreset_drain_down drain_down reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xreset_out_up out_up reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xreset_out_down out_down reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* invert both outputs
* minimum inverters, one on each side to keep the latch balanced
xset_n set_bar out_up VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xset_p set_bar out_up VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xclear_n clear_bar out_down VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear_p clear_bar out_down VIN VIN sg13_lv_pmos w=0.6u l=0.13u

* hold the decision for the cycle
* NAND pair, the series NMOS widened to match the single PMOS
* The ENA input of the clear side holds UP low while the comparator is disabled.
xhold_n1 hold set_bar hold_mid VSS sg13_lv_nmos w=0.6u l=0.13u
xhold_n2 hold_mid hold_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xhold_p1 hold set_bar VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xhold_p2 hold hold_bar VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xhold_bar_n1 hold_bar clear_bar clear_mid1 VSS sg13_lv_nmos w=0.9u l=0.13u
xhold_bar_n2 clear_mid1 hold clear_mid2 VSS sg13_lv_nmos w=0.9u l=0.13u
xhold_bar_n3 clear_mid2 ENA VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xhold_bar_p1 hold_bar clear_bar VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xhold_bar_p2 hold_bar hold VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xhold_bar_p3 hold_bar ENA VIN VIN sg13_lv_pmos w=0.6u l=0.13u

* drive UP
* minimum inverter for the controller's flop input of about 2 fF
xup_n UP hold_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xup_p UP hold_bar VIN VIN sg13_lv_pmos w=0.6u l=0.13u
.ends lock_comparator
