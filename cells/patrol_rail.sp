* patrol_rail
.include coarse_array.sp
.include fine_array.sp
.include async_array.sp
.include bleeder.sp
.include output_cap.sp
.include quantizer.sp
.include window_detector.sp
.include lock_comparator.sp
.include strength_monitor.sp

.subckt patrol_rail
+ VIN VSS VOUT VREF CLK ENA ENW COARSE_ON0 COARSE_ON1 COARSE_ON2 COARSE_ON3 COARSE_ON4 COARSE_ON5
+ COARSE_ON6 COARSE_ON7 COARSE_ON8 COARSE_ON9 COARSE_ON10 COARSE_ON11 COARSE_ON12 COARSE_ON13 COARSE_ON14
+ COARSE_ON15 COARSE_ON16 COARSE_ON17 COARSE_ON18 COARSE_ON19 COARSE_ON20 COARSE_ON21 COARSE_ON22 COARSE_ON23
+ COARSE_ON24 COARSE_ON25 COARSE_ON26 COARSE_ON27 COARSE_ON28 COARSE_ON29 COARSE_ON30 COARSE_ON31 COARSE_ON32
+ COARSE_ON33 COARSE_ON34 COARSE_ON35 COARSE_ON36 COARSE_ON37 COARSE_ON38 COARSE_ON39 COARSE_ON40 COARSE_ON41
+ COARSE_ON42 COARSE_ON43 COARSE_ON44 COARSE_ON45 COARSE_ON46 COARSE_ON47 COARSE_ON48 COARSE_ON49 COARSE_ON50
+ COARSE_ON51 COARSE_ON52 COARSE_ON53 COARSE_ON54 COARSE_ON55 COARSE_ON56 COARSE_ON57 COARSE_ON58 COARSE_ON59
+ COARSE_ON60 COARSE_ON61 COARSE_ON62 COARSE_ON63 FINE_ON0 FINE_ON1 FINE_ON2 FINE_ON3 FINE_ON4 FINE_ON5
+ FINE_ON6 FINE_ON7 FINE_ON8 FINE_ON9 FINE_ON10 FINE_ON11 FINE_ON12 FINE_ON13 FINE_ON14 FINE_ON15 FINE_ON16
+ FINE_ON17 FINE_ON18 FINE_ON19 FINE_ON20 FINE_ON21 FINE_ON22 FINE_ON23 FINE_ON24 FINE_ON25 FINE_ON26 FINE_ON27
+ FINE_ON28 FINE_ON29 FINE_ON30 FINE_ON31 FINE_ON32 FINE_ON33 FINE_ON34 FINE_ON35 FINE_ON36 FINE_ON37 FINE_ON38
+ FINE_ON39 FINE_ON40 FINE_ON41 FINE_ON42 FINE_ON43 FINE_ON44 FINE_ON45 FINE_ON46 FINE_ON47 FINE_ON48 FINE_ON49
+ FINE_ON50 FINE_ON51 FINE_ON52 FINE_ON53 FINE_ON54 FINE_ON55 FINE_ON56 FINE_ON57 FINE_ON58 FINE_ON59 FINE_ON60
+ FINE_ON61 FINE_ON62 FINE_ON63 HOLDA1 HOLDA2 HOLDA3 CLRB1 CLRB2 CLRB3 SEL0 SEL1 SEL2 ENS DT0 DT1 DT2 DT3 DT4
+ DT5 DT6 DROOP1 DROOP2 DROOP3 RISE1 RISE2 RISE3 ASYNC1 ASYNC2 ASYNC3 BLEED1 BLEED2 BLEED3 STR0 STR1 UP

* estimated supply and output wiring until drawn
rvin VIN vin_core 0.1
rvout vout_array VOUT 0.1
cvout vout_array VSS 0.5p

* power stage
xcoarse
+ COARSE_ON0 COARSE_ON1 COARSE_ON2 COARSE_ON3 COARSE_ON4 COARSE_ON5 COARSE_ON6 COARSE_ON7 COARSE_ON8 COARSE_ON9
+ COARSE_ON10 COARSE_ON11 COARSE_ON12 COARSE_ON13 COARSE_ON14 COARSE_ON15 COARSE_ON16 COARSE_ON17 COARSE_ON18
+ COARSE_ON19 COARSE_ON20 COARSE_ON21 COARSE_ON22 COARSE_ON23 COARSE_ON24 COARSE_ON25 COARSE_ON26 COARSE_ON27
+ COARSE_ON28 COARSE_ON29 COARSE_ON30 COARSE_ON31 COARSE_ON32 COARSE_ON33 COARSE_ON34 COARSE_ON35 COARSE_ON36
+ COARSE_ON37 COARSE_ON38 COARSE_ON39 COARSE_ON40 COARSE_ON41 COARSE_ON42 COARSE_ON43 COARSE_ON44 COARSE_ON45
+ COARSE_ON46 COARSE_ON47 COARSE_ON48 COARSE_ON49 COARSE_ON50 COARSE_ON51 COARSE_ON52 COARSE_ON53 COARSE_ON54
+ COARSE_ON55 COARSE_ON56 COARSE_ON57 COARSE_ON58 COARSE_ON59 COARSE_ON60 COARSE_ON61 COARSE_ON62 COARSE_ON63
+ vin_core vout_array VSS coarse_array
xfine
+ FINE_ON0 FINE_ON1 FINE_ON2 FINE_ON3 FINE_ON4 FINE_ON5 FINE_ON6 FINE_ON7 FINE_ON8 FINE_ON9 FINE_ON10 FINE_ON11
+ FINE_ON12 FINE_ON13 FINE_ON14 FINE_ON15 FINE_ON16 FINE_ON17 FINE_ON18 FINE_ON19 FINE_ON20 FINE_ON21 FINE_ON22
+ FINE_ON23 FINE_ON24 FINE_ON25 FINE_ON26 FINE_ON27 FINE_ON28 FINE_ON29 FINE_ON30 FINE_ON31 FINE_ON32 FINE_ON33
+ FINE_ON34 FINE_ON35 FINE_ON36 FINE_ON37 FINE_ON38 FINE_ON39 FINE_ON40 FINE_ON41 FINE_ON42 FINE_ON43 FINE_ON44
+ FINE_ON45 FINE_ON46 FINE_ON47 FINE_ON48 FINE_ON49 FINE_ON50 FINE_ON51 FINE_ON52 FINE_ON53 FINE_ON54 FINE_ON55
+ FINE_ON56 FINE_ON57 FINE_ON58 FINE_ON59 FINE_ON60 FINE_ON61 FINE_ON62 FINE_ON63 vin_core vout_array VSS
+ fine_array
xasync DROOP1 DROOP2 DROOP3 HOLDA1 HOLDA2 HOLDA3 ENW SEL0 SEL1 SEL2 vin_core vout_array VSS
+ ASYNC1 ASYNC2 ASYNC3 async_array
xbleed RISE1 RISE2 RISE3 CLRB1 CLRB2 CLRB3 ENW SEL0 SEL1 SEL2 vin_core vout_array VSS
+ BLEED1 BLEED2 BLEED3 bleeder

* decoupling
xcout VOUT VSS output_cap

* reference filter
* 2 pF behind the bench's 10 kOhm keeps comparator kickback off VREF
xcref VREF VSS cap_cmim w=36.5u l=36.5u

* sensing
xquant vin_core VSS VOUT VREF ENA DT0 DT1 DT2 DT3 DT4 DT5 DT6 tapl1 tapl2 tapl3 taph1 taph2 taph3 fb
+ quantizer
xwindow vin_core VSS VREF ENA ENW tapl1 tapl2 tapl3 taph1 taph2 taph3 DROOP1 DROOP2 DROOP3 RISE1 RISE2 RISE3
+ window_detector
xlock vin_core VSS CLK fb VREF ENA UP lock_comparator
xstrength vin_core VSS VREF ENS STR0 STR1 strength_monitor
.ends patrol_rail
