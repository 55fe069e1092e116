* quantizer
.subckt quantizer_lttc X D2 ENAB VIN VSS DT

* second stage
* a copy of the second replica, so it balances at X = D whatever its size
xgain Y X VIN VIN sg13_lv_pmos w=0.6u l=0.2u
xload Y D2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xyoff Y ENAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* logic threshold and output
* A strong NMOS puts the trip point near D2, which tracks it over corners. The short PMOS
* keeps the gate load on Y small, since Y falls on the second stage's current alone.
xthn Z Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xthp Z Y VIN VIN sg13_lv_pmos w=0.3u l=0.2u
xdrn DT Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdrp DT Z VIN VIN sg13_lv_pmos w=0.6u l=0.13u
.ends quantizer_lttc

.subckt quantizer VIN VSS VOUT VREF ENA DT0 DT1 DT2 DT3 DT4 DT5 DT6 TAPL1 TAPL2 TAPL3 TAPH1 TAPH2 TAPH3 FB

* enable
xenan ENAB ENA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xenap ENAB ENA VIN VIN sg13_lv_pmos w=0.6u l=0.13u

* replica
* Two fingers of the unit comparator, 8 uA at tt. Its enable switch is a wide transmission gate
* on the drain side, where the drop barely moves the current, so VREF drives the gate directly.
xrepp r1 VREF VIN VIN sg13_lv_pmos w=3u l=2u ng=2
xrepsn r1 ENA D VSS sg13_lv_nmos w=8u l=0.13u ng=4
xrepsp r1 ENAB D VIN sg13_lv_pmos w=8u l=0.13u ng=4
xrepn D D VSS VSS sg13_lv_nmos w=2u l=8u ng=2
xdoff D ENAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* second replica
* Sets the second-stage current, about 3.5 uA at tt. Its enable switch is on the drain side,
* where the drop barely moves the current.
xrep2p r2 D VIN VIN sg13_lv_pmos w=0.6u l=0.2u
xrep2s r2 ENA D2 VSS sg13_lv_nmos w=1u l=0.13u
xrep2n D2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xd2off D2 ENAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* start-up
* While D is low, sense rises and the follower xinj pulls D up from feed. xsun has the loads'
* density and xsup an eighth of the replica's W/L, so sense falls and xinj turns off once D is
* within about a tenth of its overdrive, and D never overshoots. ENA low holds sense at VSS, and
* the two switches in series keep the power-down leakage of the feed path small.
xsus stack ENAB VIN VIN sg13_lv_pmos w=1u l=0.13u
xsusb feed ENAB stack VIN sg13_lv_pmos w=1u l=0.13u
xsup sense VREF feed VIN sg13_lv_pmos w=0.3u l=1.6u
xsun sense D VSS VSS sg13_lv_nmos w=0.3u l=8u
xsoff sense ENAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinj feed sense D VSS sg13_lv_nmos w=2u l=0.13u

* centre first stage
* An exact copy of the replica. 6 and 16 um2 keep the centre offset near 2 mV sigma at the tap.
xin3 x3 tap3 VIN VIN sg13_lv_pmos w=3u l=2u ng=2
xld3 x3 D VSS VSS sg13_lv_nmos w=2u l=8u ng=2

* outer first stages
* one finger each at 4 uA, since only the gaps depend on their offsets
xin0 x0 tap0 VIN VIN sg13_lv_pmos w=1.5u l=2u
xld0 x0 D VSS VSS sg13_lv_nmos w=1u l=8u
xin1 x1 tap1 VIN VIN sg13_lv_pmos w=1.5u l=2u
xld1 x1 D VSS VSS sg13_lv_nmos w=1u l=8u
xin2 x2 tap2 VIN VIN sg13_lv_pmos w=1.5u l=2u
xld2 x2 D VSS VSS sg13_lv_nmos w=1u l=8u
xin4 x4 tap4 VIN VIN sg13_lv_pmos w=1.5u l=2u
xld4 x4 D VSS VSS sg13_lv_nmos w=1u l=8u
xin5 x5 tap5 VIN VIN sg13_lv_pmos w=1.5u l=2u
xld5 x5 D VSS VSS sg13_lv_nmos w=1u l=8u
xin6 x6 tap6 VIN VIN sg13_lv_pmos w=1.5u l=2u
xld6 x6 D VSS VSS sg13_lv_nmos w=1u l=8u

* output stages
xout0 x0 D2 ENAB VIN VSS DT0 quantizer_lttc
xout1 x1 D2 ENAB VIN VSS DT1 quantizer_lttc
xout2 x2 D2 ENAB VIN VSS DT2 quantizer_lttc
xout3 x3 D2 ENAB VIN VSS DT3 quantizer_lttc
xout4 x4 D2 ENAB VIN VSS DT4 quantizer_lttc
xout5 x5 D2 ENAB VIN VSS DT5 quantizer_lttc
xout6 x6 D2 ENAB VIN VSS DT6 quantizer_lttc

* ladder
* 128 units of 391 ohm from VOUT to VSS. A tap k units above VSS trips at V_OUT = 64/k V.
* DT0..DT6 at k = 73 68 66 64 62 60 57, DROOP1..3 at 67 71 75, RISE1..3 at 61 58 56.
xr128 VOUT n127 VSS rppd w=1u l=1.25u
xr127 n127 n126 VSS rppd w=1u l=1.25u
xr126 n126 n125 VSS rppd w=1u l=1.25u
xr125 n125 n124 VSS rppd w=1u l=1.25u
xr124 n124 n123 VSS rppd w=1u l=1.25u
xr123 n123 n122 VSS rppd w=1u l=1.25u
xr122 n122 n121 VSS rppd w=1u l=1.25u
xr121 n121 n120 VSS rppd w=1u l=1.25u
xr120 n120 n119 VSS rppd w=1u l=1.25u
xr119 n119 n118 VSS rppd w=1u l=1.25u
xr118 n118 n117 VSS rppd w=1u l=1.25u
xr117 n117 n116 VSS rppd w=1u l=1.25u
xr116 n116 n115 VSS rppd w=1u l=1.25u
xr115 n115 n114 VSS rppd w=1u l=1.25u
xr114 n114 n113 VSS rppd w=1u l=1.25u
xr113 n113 n112 VSS rppd w=1u l=1.25u
xr112 n112 n111 VSS rppd w=1u l=1.25u
xr111 n111 n110 VSS rppd w=1u l=1.25u
xr110 n110 n109 VSS rppd w=1u l=1.25u
xr109 n109 n108 VSS rppd w=1u l=1.25u
xr108 n108 n107 VSS rppd w=1u l=1.25u
xr107 n107 n106 VSS rppd w=1u l=1.25u
xr106 n106 n105 VSS rppd w=1u l=1.25u
xr105 n105 n104 VSS rppd w=1u l=1.25u
xr104 n104 n103 VSS rppd w=1u l=1.25u
xr103 n103 n102 VSS rppd w=1u l=1.25u
xr102 n102 n101 VSS rppd w=1u l=1.25u
xr101 n101 n100 VSS rppd w=1u l=1.25u
xr100 n100 n99 VSS rppd w=1u l=1.25u
xr99 n99 n98 VSS rppd w=1u l=1.25u
xr98 n98 n97 VSS rppd w=1u l=1.25u
xr97 n97 n96 VSS rppd w=1u l=1.25u
xr96 n96 n95 VSS rppd w=1u l=1.25u
xr95 n95 n94 VSS rppd w=1u l=1.25u
xr94 n94 n93 VSS rppd w=1u l=1.25u
xr93 n93 n92 VSS rppd w=1u l=1.25u
xr92 n92 n91 VSS rppd w=1u l=1.25u
xr91 n91 n90 VSS rppd w=1u l=1.25u
xr90 n90 n89 VSS rppd w=1u l=1.25u
xr89 n89 n88 VSS rppd w=1u l=1.25u
xr88 n88 n87 VSS rppd w=1u l=1.25u
xr87 n87 n86 VSS rppd w=1u l=1.25u
xr86 n86 n85 VSS rppd w=1u l=1.25u
xr85 n85 n84 VSS rppd w=1u l=1.25u
xr84 n84 n83 VSS rppd w=1u l=1.25u
xr83 n83 n82 VSS rppd w=1u l=1.25u
xr82 n82 n81 VSS rppd w=1u l=1.25u
xr81 n81 n80 VSS rppd w=1u l=1.25u
xr80 n80 n79 VSS rppd w=1u l=1.25u
xr79 n79 n78 VSS rppd w=1u l=1.25u
xr78 n78 n77 VSS rppd w=1u l=1.25u
xr77 n77 n76 VSS rppd w=1u l=1.25u
xr76 n76 TAPL3 VSS rppd w=1u l=1.25u
xr75 TAPL3 n74 VSS rppd w=1u l=1.25u
xr74 n74 tap0 VSS rppd w=1u l=1.25u
xr73 tap0 n72 VSS rppd w=1u l=1.25u
xr72 n72 TAPL2 VSS rppd w=1u l=1.25u
xr71 TAPL2 n70 VSS rppd w=1u l=1.25u
xr70 n70 n69 VSS rppd w=1u l=1.25u
xr69 n69 tap1 VSS rppd w=1u l=1.25u
xr68 tap1 TAPL1 VSS rppd w=1u l=1.25u
xr67 TAPL1 tap2 VSS rppd w=1u l=1.25u
xr66 tap2 n65 VSS rppd w=1u l=1.25u
xr65 n65 tap3 VSS rppd w=1u l=1.25u
xr64 tap3 n63 VSS rppd w=1u l=1.25u
xr63 n63 tap4 VSS rppd w=1u l=1.25u
xr62 tap4 TAPH1 VSS rppd w=1u l=1.25u
xr61 TAPH1 tap5 VSS rppd w=1u l=1.25u
xr60 tap5 n59 VSS rppd w=1u l=1.25u
xr59 n59 TAPH2 VSS rppd w=1u l=1.25u
xr58 TAPH2 tap6 VSS rppd w=1u l=1.25u
xr57 tap6 TAPH3 VSS rppd w=1u l=1.25u
xr56 TAPH3 n55 VSS rppd w=1u l=1.25u
xr55 n55 n54 VSS rppd w=1u l=1.25u
xr54 n54 n53 VSS rppd w=1u l=1.25u
xr53 n53 n52 VSS rppd w=1u l=1.25u
xr52 n52 n51 VSS rppd w=1u l=1.25u
xr51 n51 n50 VSS rppd w=1u l=1.25u
xr50 n50 n49 VSS rppd w=1u l=1.25u
xr49 n49 n48 VSS rppd w=1u l=1.25u
xr48 n48 n47 VSS rppd w=1u l=1.25u
xr47 n47 n46 VSS rppd w=1u l=1.25u
xr46 n46 n45 VSS rppd w=1u l=1.25u
xr45 n45 n44 VSS rppd w=1u l=1.25u
xr44 n44 n43 VSS rppd w=1u l=1.25u
xr43 n43 n42 VSS rppd w=1u l=1.25u
xr42 n42 n41 VSS rppd w=1u l=1.25u
xr41 n41 n40 VSS rppd w=1u l=1.25u
xr40 n40 n39 VSS rppd w=1u l=1.25u
xr39 n39 n38 VSS rppd w=1u l=1.25u
xr38 n38 n37 VSS rppd w=1u l=1.25u
xr37 n37 n36 VSS rppd w=1u l=1.25u
xr36 n36 n35 VSS rppd w=1u l=1.25u
xr35 n35 n34 VSS rppd w=1u l=1.25u
xr34 n34 n33 VSS rppd w=1u l=1.25u
xr33 n33 n32 VSS rppd w=1u l=1.25u
xr32 n32 n31 VSS rppd w=1u l=1.25u
xr31 n31 n30 VSS rppd w=1u l=1.25u
xr30 n30 n29 VSS rppd w=1u l=1.25u
xr29 n29 n28 VSS rppd w=1u l=1.25u
xr28 n28 n27 VSS rppd w=1u l=1.25u
xr27 n27 n26 VSS rppd w=1u l=1.25u
xr26 n26 n25 VSS rppd w=1u l=1.25u
xr25 n25 n24 VSS rppd w=1u l=1.25u
xr24 n24 n23 VSS rppd w=1u l=1.25u
xr23 n23 n22 VSS rppd w=1u l=1.25u
xr22 n22 n21 VSS rppd w=1u l=1.25u
xr21 n21 n20 VSS rppd w=1u l=1.25u
xr20 n20 n19 VSS rppd w=1u l=1.25u
xr19 n19 n18 VSS rppd w=1u l=1.25u
xr18 n18 n17 VSS rppd w=1u l=1.25u
xr17 n17 n16 VSS rppd w=1u l=1.25u
xr16 n16 n15 VSS rppd w=1u l=1.25u
xr15 n15 n14 VSS rppd w=1u l=1.25u
xr14 n14 n13 VSS rppd w=1u l=1.25u
xr13 n13 n12 VSS rppd w=1u l=1.25u
xr12 n12 n11 VSS rppd w=1u l=1.25u
xr11 n11 n10 VSS rppd w=1u l=1.25u
xr10 n10 n9 VSS rppd w=1u l=1.25u
xr9 n9 n8 VSS rppd w=1u l=1.25u
xr8 n8 n7 VSS rppd w=1u l=1.25u
xr7 n7 n6 VSS rppd w=1u l=1.25u
xr6 n6 n5 VSS rppd w=1u l=1.25u
xr5 n5 n4 VSS rppd w=1u l=1.25u
xr4 n4 n3 VSS rppd w=1u l=1.25u
xr3 n3 n2 VSS rppd w=1u l=1.25u
xr2 n2 n1 VSS rppd w=1u l=1.25u
xr1 n1 VSS VSS rppd w=1u l=1.25u

* end dummies
xdummy1 VSS VSS VSS rppd w=1u l=1.25u
xdummy2 VSS VSS VSS rppd w=1u l=1.25u

* tap compensation
* Each tap has its own cmim divider to VOUT and VSS, sized to its resistive ratio with its gate
* load counted (16 fF for a DROOP input, 8 fF for a RISE input, 25 and 50 fF for the quantizer
* inputs). Without it the 12.5 kOhm tap source and about 270 fF of gates delay the taps by 2.3
* to 2.8 ns on a 50 mV/ns ramp. The caps to VSS are written by scripts/tap_caps.py, which takes
* the drawn tap wiring off them, since 9 to 37 fF of it would otherwise hold each tap back.
xcu75 VOUT TAPL3 cap_cmim w=12.45u l=12.45u
xcd75 VSS TAPL3 cap_cmim w=9.61u l=9.61u
xcu73 VOUT tap0 cap_cmim w=8.67u l=8.67u
xcd73 VSS tap0 cap_cmim w=3.95u l=3.95u
xcu71 VOUT TAPL2 cap_cmim w=12.11u l=12.11u
xcd71 VSS TAPL2 cap_cmim w=10.04u l=10.04u
xcu68 VOUT tap1 cap_cmim w=8.36u l=8.36u
xcd68 VSS tap1 cap_cmim w=6.15u l=6.15u
xcu67 VOUT TAPL1 cap_cmim w=11.76u l=11.76u
xcd67 VSS TAPL1 cap_cmim w=10.43u l=10.43u
xcu66 VOUT tap2 cap_cmim w=8.24u l=8.24u
xcd66 VSS tap2 cap_cmim w=6.27u l=6.27u
xcu64 VOUT tap3 cap_cmim w=9.95u l=9.95u
xcd64 VSS tap3 cap_cmim w=7.60u l=7.60u
xcu62 VOUT tap4 cap_cmim w=7.98u l=7.98u
xcd62 VSS tap4 cap_cmim w=6.59u l=6.59u
xcu61 VOUT TAPH1 cap_cmim w=11.22u l=11.22u
xcd61 VSS TAPH1 cap_cmim w=11.24u l=11.24u
xcu60 VOUT tap5 cap_cmim w=7.85u l=7.85u
xcd60 VSS tap5 cap_cmim w=6.74u l=6.74u
xcu58 VOUT TAPH2 cap_cmim w=10.94u l=10.94u
xcd58 VSS TAPH2 cap_cmim w=11.45u l=11.45u
xcu57 VOUT tap6 cap_cmim w=7.65u l=7.65u
xcd57 VSS tap6 cap_cmim w=6.33u l=6.33u
xcu56 VOUT TAPH3 cap_cmim w=10.75u l=10.75u
xcd56 VSS TAPH3 cap_cmim w=11.66u l=11.66u


* lock comparator feed
* 10 kOhm and its own divider keep StrongARM kickback off tap3. The divider counts 5 fF of
* comparator input.
xfbr tap3 FB VSS rppd w=0.5u l=19u
xfbu VOUT FB cap_cmim w=8.11u l=8.11u
xfbd VSS FB cap_cmim w=7.53u l=7.53u
.ends quantizer
