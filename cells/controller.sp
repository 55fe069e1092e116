* controller
.subckt controller VIN VSS CLK RST_N EN UP DT0 DT1 DT2 DT3 DT4 DT5 DT6 DROOP1 DROOP2 DROOP3 RISE1
+ RISE2 RISE3 ASYNC1 ASYNC2 ASYNC3 BLEED1 BLEED2 BLEED3 STR0 STR1 RANGE0 RANGE1 START0 START1 START2
+ START3 START4 START5 COARSE_ON0 COARSE_ON1 COARSE_ON2 COARSE_ON3 COARSE_ON4 COARSE_ON5 COARSE_ON6
+ COARSE_ON7 COARSE_ON8 COARSE_ON9 COARSE_ON10 COARSE_ON11 COARSE_ON12 COARSE_ON13 COARSE_ON14
+ COARSE_ON15 COARSE_ON16 COARSE_ON17 COARSE_ON18 COARSE_ON19 COARSE_ON20 COARSE_ON21 COARSE_ON22
+ COARSE_ON23 COARSE_ON24 COARSE_ON25 COARSE_ON26 COARSE_ON27 COARSE_ON28 COARSE_ON29 COARSE_ON30
+ COARSE_ON31 COARSE_ON32 COARSE_ON33 COARSE_ON34 COARSE_ON35 COARSE_ON36 COARSE_ON37 COARSE_ON38
+ COARSE_ON39 COARSE_ON40 COARSE_ON41 COARSE_ON42 COARSE_ON43 COARSE_ON44 COARSE_ON45 COARSE_ON46
+ COARSE_ON47 COARSE_ON48 COARSE_ON49 COARSE_ON50 COARSE_ON51 COARSE_ON52 COARSE_ON53 COARSE_ON54
+ COARSE_ON55 COARSE_ON56 COARSE_ON57 COARSE_ON58 COARSE_ON59 COARSE_ON60 COARSE_ON61 COARSE_ON62
+ COARSE_ON63 FINE_ON0 FINE_ON1 FINE_ON2 FINE_ON3 FINE_ON4 FINE_ON5 FINE_ON6 FINE_ON7 FINE_ON8
+ FINE_ON9 FINE_ON10 FINE_ON11 FINE_ON12 FINE_ON13 FINE_ON14 FINE_ON15 FINE_ON16 FINE_ON17 FINE_ON18
+ FINE_ON19 FINE_ON20 FINE_ON21 FINE_ON22 FINE_ON23 FINE_ON24 FINE_ON25 FINE_ON26 FINE_ON27
+ FINE_ON28 FINE_ON29 FINE_ON30 FINE_ON31 FINE_ON32 FINE_ON33 FINE_ON34 FINE_ON35 FINE_ON36
+ FINE_ON37 FINE_ON38 FINE_ON39 FINE_ON40 FINE_ON41 FINE_ON42 FINE_ON43 FINE_ON44 FINE_ON45
+ FINE_ON46 FINE_ON47 FINE_ON48 FINE_ON49 FINE_ON50 FINE_ON51 FINE_ON52 FINE_ON53 FINE_ON54
+ FINE_ON55 FINE_ON56 FINE_ON57 FINE_ON58 FINE_ON59 FINE_ON60 FINE_ON61 FINE_ON62 FINE_ON63 HOLDA1
+ HOLDA2 HOLDA3 CLRB1 CLRB2 CLRB3 SEL0 SEL1 SEL2 ENA ENW ENS LOCKED

* input bridges, switching at half supply
ainputs [ CLK RST_N EN UP DT0 DT1 DT2 DT3 DT4 DT5 DT6 DROOP1 DROOP2 DROOP3 RISE1 RISE2 RISE3 ASYNC1
+ ASYNC2 ASYNC3 BLEED1 BLEED2 BLEED3 STR0 STR1 RANGE0 RANGE1 START0 START1 START2 START3 START4
+ START5 ]
+ [ d_clk d_rst_n d_en d_up d_dt0 d_dt1 d_dt2 d_dt3 d_dt4 d_dt5 d_dt6 d_droop1 d_droop2 d_droop3
+ d_rise1 d_rise2 d_rise3 d_async1 d_async2 d_async3 d_bleed1 d_bleed2 d_bleed3 d_str0 d_str1
+ d_range0 d_range1 d_start0 d_start1 d_start2 d_start3 d_start4 d_start5 ]
+ controller_input
.model controller_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* estimated flop input load until drawn
cin_clk CLK VSS 2f
cin_rst_n RST_N VSS 2f
cin_en EN VSS 2f
cin_up UP VSS 2f
cin_dt0 DT0 VSS 2f
cin_dt1 DT1 VSS 2f
cin_dt2 DT2 VSS 2f
cin_dt3 DT3 VSS 2f
cin_dt4 DT4 VSS 2f
cin_dt5 DT5 VSS 2f
cin_dt6 DT6 VSS 2f
cin_droop1 DROOP1 VSS 2f
cin_droop2 DROOP2 VSS 2f
cin_droop3 DROOP3 VSS 2f
cin_rise1 RISE1 VSS 2f
cin_rise2 RISE2 VSS 2f
cin_rise3 RISE3 VSS 2f
cin_async1 ASYNC1 VSS 2f
cin_async2 ASYNC2 VSS 2f
cin_async3 ASYNC3 VSS 2f
cin_bleed1 BLEED1 VSS 2f
cin_bleed2 BLEED2 VSS 2f
cin_bleed3 BLEED3 VSS 2f
cin_str0 STR0 VSS 2f
cin_str1 STR1 VSS 2f
cin_range0 RANGE0 VSS 2f
cin_range1 RANGE1 VSS 2f
cin_start0 START0 VSS 2f
cin_start1 START1 VSS 2f
cin_start2 START2 VSS 2f
cin_start3 START3 VSS 2f
cin_start4 START4 VSS 2f
cin_start5 START5 VSS 2f

* logic, with about a flop's clock-to-output delay
alogic [ d_clk d_rst_n d_en d_up d_dt0 d_dt1 d_dt2 d_dt3 d_dt4 d_dt5 d_dt6 d_droop1 d_droop2
+ d_droop3 d_rise1 d_rise2 d_rise3 d_async1 d_async2 d_async3 d_bleed1 d_bleed2 d_bleed3 d_str0
+ d_str1 d_range0 d_range1 d_start0 d_start1 d_start2 d_start3 d_start4 d_start5 ]
+ [ q_coarse_on0 q_coarse_on1 q_coarse_on2 q_coarse_on3 q_coarse_on4 q_coarse_on5 q_coarse_on6
+ q_coarse_on7 q_coarse_on8 q_coarse_on9 q_coarse_on10 q_coarse_on11 q_coarse_on12 q_coarse_on13
+ q_coarse_on14 q_coarse_on15 q_coarse_on16 q_coarse_on17 q_coarse_on18 q_coarse_on19 q_coarse_on20
+ q_coarse_on21 q_coarse_on22 q_coarse_on23 q_coarse_on24 q_coarse_on25 q_coarse_on26 q_coarse_on27
+ q_coarse_on28 q_coarse_on29 q_coarse_on30 q_coarse_on31 q_coarse_on32 q_coarse_on33 q_coarse_on34
+ q_coarse_on35 q_coarse_on36 q_coarse_on37 q_coarse_on38 q_coarse_on39 q_coarse_on40 q_coarse_on41
+ q_coarse_on42 q_coarse_on43 q_coarse_on44 q_coarse_on45 q_coarse_on46 q_coarse_on47 q_coarse_on48
+ q_coarse_on49 q_coarse_on50 q_coarse_on51 q_coarse_on52 q_coarse_on53 q_coarse_on54 q_coarse_on55
+ q_coarse_on56 q_coarse_on57 q_coarse_on58 q_coarse_on59 q_coarse_on60 q_coarse_on61 q_coarse_on62
+ q_coarse_on63 q_fine_on0 q_fine_on1 q_fine_on2 q_fine_on3 q_fine_on4 q_fine_on5 q_fine_on6
+ q_fine_on7 q_fine_on8 q_fine_on9 q_fine_on10 q_fine_on11 q_fine_on12 q_fine_on13 q_fine_on14
+ q_fine_on15 q_fine_on16 q_fine_on17 q_fine_on18 q_fine_on19 q_fine_on20 q_fine_on21 q_fine_on22
+ q_fine_on23 q_fine_on24 q_fine_on25 q_fine_on26 q_fine_on27 q_fine_on28 q_fine_on29 q_fine_on30
+ q_fine_on31 q_fine_on32 q_fine_on33 q_fine_on34 q_fine_on35 q_fine_on36 q_fine_on37 q_fine_on38
+ q_fine_on39 q_fine_on40 q_fine_on41 q_fine_on42 q_fine_on43 q_fine_on44 q_fine_on45 q_fine_on46
+ q_fine_on47 q_fine_on48 q_fine_on49 q_fine_on50 q_fine_on51 q_fine_on52 q_fine_on53 q_fine_on54
+ q_fine_on55 q_fine_on56 q_fine_on57 q_fine_on58 q_fine_on59 q_fine_on60 q_fine_on61 q_fine_on62
+ q_fine_on63 q_holda1 q_holda2 q_holda3 q_clrb1 q_clrb2 q_clrb3 q_sel0 q_sel1 q_sel2 q_ena q_enw
+ q_ens q_locked ]
+ null controller_logic
.model controller_logic d_cosim simulation="$ROOT/build/controller/controller.so" delay=200p

* output bridges
aoutputs [ q_coarse_on0 q_coarse_on1 q_coarse_on2 q_coarse_on3 q_coarse_on4 q_coarse_on5
+ q_coarse_on6 q_coarse_on7 q_coarse_on8 q_coarse_on9 q_coarse_on10 q_coarse_on11 q_coarse_on12
+ q_coarse_on13 q_coarse_on14 q_coarse_on15 q_coarse_on16 q_coarse_on17 q_coarse_on18 q_coarse_on19
+ q_coarse_on20 q_coarse_on21 q_coarse_on22 q_coarse_on23 q_coarse_on24 q_coarse_on25 q_coarse_on26
+ q_coarse_on27 q_coarse_on28 q_coarse_on29 q_coarse_on30 q_coarse_on31 q_coarse_on32 q_coarse_on33
+ q_coarse_on34 q_coarse_on35 q_coarse_on36 q_coarse_on37 q_coarse_on38 q_coarse_on39 q_coarse_on40
+ q_coarse_on41 q_coarse_on42 q_coarse_on43 q_coarse_on44 q_coarse_on45 q_coarse_on46 q_coarse_on47
+ q_coarse_on48 q_coarse_on49 q_coarse_on50 q_coarse_on51 q_coarse_on52 q_coarse_on53 q_coarse_on54
+ q_coarse_on55 q_coarse_on56 q_coarse_on57 q_coarse_on58 q_coarse_on59 q_coarse_on60 q_coarse_on61
+ q_coarse_on62 q_coarse_on63 q_fine_on0 q_fine_on1 q_fine_on2 q_fine_on3 q_fine_on4 q_fine_on5
+ q_fine_on6 q_fine_on7 q_fine_on8 q_fine_on9 q_fine_on10 q_fine_on11 q_fine_on12 q_fine_on13
+ q_fine_on14 q_fine_on15 q_fine_on16 q_fine_on17 q_fine_on18 q_fine_on19 q_fine_on20 q_fine_on21
+ q_fine_on22 q_fine_on23 q_fine_on24 q_fine_on25 q_fine_on26 q_fine_on27 q_fine_on28 q_fine_on29
+ q_fine_on30 q_fine_on31 q_fine_on32 q_fine_on33 q_fine_on34 q_fine_on35 q_fine_on36 q_fine_on37
+ q_fine_on38 q_fine_on39 q_fine_on40 q_fine_on41 q_fine_on42 q_fine_on43 q_fine_on44 q_fine_on45
+ q_fine_on46 q_fine_on47 q_fine_on48 q_fine_on49 q_fine_on50 q_fine_on51 q_fine_on52 q_fine_on53
+ q_fine_on54 q_fine_on55 q_fine_on56 q_fine_on57 q_fine_on58 q_fine_on59 q_fine_on60 q_fine_on61
+ q_fine_on62 q_fine_on63 q_holda1 q_holda2 q_holda3 q_clrb1 q_clrb2 q_clrb3 q_sel0 q_sel1 q_sel2
+ q_ena q_enw q_ens q_locked ]
+ [ a_coarse_on0 a_coarse_on1 a_coarse_on2 a_coarse_on3 a_coarse_on4 a_coarse_on5 a_coarse_on6
+ a_coarse_on7 a_coarse_on8 a_coarse_on9 a_coarse_on10 a_coarse_on11 a_coarse_on12 a_coarse_on13
+ a_coarse_on14 a_coarse_on15 a_coarse_on16 a_coarse_on17 a_coarse_on18 a_coarse_on19 a_coarse_on20
+ a_coarse_on21 a_coarse_on22 a_coarse_on23 a_coarse_on24 a_coarse_on25 a_coarse_on26 a_coarse_on27
+ a_coarse_on28 a_coarse_on29 a_coarse_on30 a_coarse_on31 a_coarse_on32 a_coarse_on33 a_coarse_on34
+ a_coarse_on35 a_coarse_on36 a_coarse_on37 a_coarse_on38 a_coarse_on39 a_coarse_on40 a_coarse_on41
+ a_coarse_on42 a_coarse_on43 a_coarse_on44 a_coarse_on45 a_coarse_on46 a_coarse_on47 a_coarse_on48
+ a_coarse_on49 a_coarse_on50 a_coarse_on51 a_coarse_on52 a_coarse_on53 a_coarse_on54 a_coarse_on55
+ a_coarse_on56 a_coarse_on57 a_coarse_on58 a_coarse_on59 a_coarse_on60 a_coarse_on61 a_coarse_on62
+ a_coarse_on63 a_fine_on0 a_fine_on1 a_fine_on2 a_fine_on3 a_fine_on4 a_fine_on5 a_fine_on6
+ a_fine_on7 a_fine_on8 a_fine_on9 a_fine_on10 a_fine_on11 a_fine_on12 a_fine_on13 a_fine_on14
+ a_fine_on15 a_fine_on16 a_fine_on17 a_fine_on18 a_fine_on19 a_fine_on20 a_fine_on21 a_fine_on22
+ a_fine_on23 a_fine_on24 a_fine_on25 a_fine_on26 a_fine_on27 a_fine_on28 a_fine_on29 a_fine_on30
+ a_fine_on31 a_fine_on32 a_fine_on33 a_fine_on34 a_fine_on35 a_fine_on36 a_fine_on37 a_fine_on38
+ a_fine_on39 a_fine_on40 a_fine_on41 a_fine_on42 a_fine_on43 a_fine_on44 a_fine_on45 a_fine_on46
+ a_fine_on47 a_fine_on48 a_fine_on49 a_fine_on50 a_fine_on51 a_fine_on52 a_fine_on53 a_fine_on54
+ a_fine_on55 a_fine_on56 a_fine_on57 a_fine_on58 a_fine_on59 a_fine_on60 a_fine_on61 a_fine_on62
+ a_fine_on63 a_holda1 a_holda2 a_holda3 a_clrb1 a_clrb2 a_clrb3 a_sel0 a_sel1 a_sel2 a_ena a_enw
+ a_ens a_locked ]
+ controller_output
.model controller_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output resistance of a standard-cell driver
rout_coarse_on0 a_coarse_on0 COARSE_ON0 2k
rout_coarse_on1 a_coarse_on1 COARSE_ON1 2k
rout_coarse_on2 a_coarse_on2 COARSE_ON2 2k
rout_coarse_on3 a_coarse_on3 COARSE_ON3 2k
rout_coarse_on4 a_coarse_on4 COARSE_ON4 2k
rout_coarse_on5 a_coarse_on5 COARSE_ON5 2k
rout_coarse_on6 a_coarse_on6 COARSE_ON6 2k
rout_coarse_on7 a_coarse_on7 COARSE_ON7 2k
rout_coarse_on8 a_coarse_on8 COARSE_ON8 2k
rout_coarse_on9 a_coarse_on9 COARSE_ON9 2k
rout_coarse_on10 a_coarse_on10 COARSE_ON10 2k
rout_coarse_on11 a_coarse_on11 COARSE_ON11 2k
rout_coarse_on12 a_coarse_on12 COARSE_ON12 2k
rout_coarse_on13 a_coarse_on13 COARSE_ON13 2k
rout_coarse_on14 a_coarse_on14 COARSE_ON14 2k
rout_coarse_on15 a_coarse_on15 COARSE_ON15 2k
rout_coarse_on16 a_coarse_on16 COARSE_ON16 2k
rout_coarse_on17 a_coarse_on17 COARSE_ON17 2k
rout_coarse_on18 a_coarse_on18 COARSE_ON18 2k
rout_coarse_on19 a_coarse_on19 COARSE_ON19 2k
rout_coarse_on20 a_coarse_on20 COARSE_ON20 2k
rout_coarse_on21 a_coarse_on21 COARSE_ON21 2k
rout_coarse_on22 a_coarse_on22 COARSE_ON22 2k
rout_coarse_on23 a_coarse_on23 COARSE_ON23 2k
rout_coarse_on24 a_coarse_on24 COARSE_ON24 2k
rout_coarse_on25 a_coarse_on25 COARSE_ON25 2k
rout_coarse_on26 a_coarse_on26 COARSE_ON26 2k
rout_coarse_on27 a_coarse_on27 COARSE_ON27 2k
rout_coarse_on28 a_coarse_on28 COARSE_ON28 2k
rout_coarse_on29 a_coarse_on29 COARSE_ON29 2k
rout_coarse_on30 a_coarse_on30 COARSE_ON30 2k
rout_coarse_on31 a_coarse_on31 COARSE_ON31 2k
rout_coarse_on32 a_coarse_on32 COARSE_ON32 2k
rout_coarse_on33 a_coarse_on33 COARSE_ON33 2k
rout_coarse_on34 a_coarse_on34 COARSE_ON34 2k
rout_coarse_on35 a_coarse_on35 COARSE_ON35 2k
rout_coarse_on36 a_coarse_on36 COARSE_ON36 2k
rout_coarse_on37 a_coarse_on37 COARSE_ON37 2k
rout_coarse_on38 a_coarse_on38 COARSE_ON38 2k
rout_coarse_on39 a_coarse_on39 COARSE_ON39 2k
rout_coarse_on40 a_coarse_on40 COARSE_ON40 2k
rout_coarse_on41 a_coarse_on41 COARSE_ON41 2k
rout_coarse_on42 a_coarse_on42 COARSE_ON42 2k
rout_coarse_on43 a_coarse_on43 COARSE_ON43 2k
rout_coarse_on44 a_coarse_on44 COARSE_ON44 2k
rout_coarse_on45 a_coarse_on45 COARSE_ON45 2k
rout_coarse_on46 a_coarse_on46 COARSE_ON46 2k
rout_coarse_on47 a_coarse_on47 COARSE_ON47 2k
rout_coarse_on48 a_coarse_on48 COARSE_ON48 2k
rout_coarse_on49 a_coarse_on49 COARSE_ON49 2k
rout_coarse_on50 a_coarse_on50 COARSE_ON50 2k
rout_coarse_on51 a_coarse_on51 COARSE_ON51 2k
rout_coarse_on52 a_coarse_on52 COARSE_ON52 2k
rout_coarse_on53 a_coarse_on53 COARSE_ON53 2k
rout_coarse_on54 a_coarse_on54 COARSE_ON54 2k
rout_coarse_on55 a_coarse_on55 COARSE_ON55 2k
rout_coarse_on56 a_coarse_on56 COARSE_ON56 2k
rout_coarse_on57 a_coarse_on57 COARSE_ON57 2k
rout_coarse_on58 a_coarse_on58 COARSE_ON58 2k
rout_coarse_on59 a_coarse_on59 COARSE_ON59 2k
rout_coarse_on60 a_coarse_on60 COARSE_ON60 2k
rout_coarse_on61 a_coarse_on61 COARSE_ON61 2k
rout_coarse_on62 a_coarse_on62 COARSE_ON62 2k
rout_coarse_on63 a_coarse_on63 COARSE_ON63 2k
rout_fine_on0 a_fine_on0 FINE_ON0 2k
rout_fine_on1 a_fine_on1 FINE_ON1 2k
rout_fine_on2 a_fine_on2 FINE_ON2 2k
rout_fine_on3 a_fine_on3 FINE_ON3 2k
rout_fine_on4 a_fine_on4 FINE_ON4 2k
rout_fine_on5 a_fine_on5 FINE_ON5 2k
rout_fine_on6 a_fine_on6 FINE_ON6 2k
rout_fine_on7 a_fine_on7 FINE_ON7 2k
rout_fine_on8 a_fine_on8 FINE_ON8 2k
rout_fine_on9 a_fine_on9 FINE_ON9 2k
rout_fine_on10 a_fine_on10 FINE_ON10 2k
rout_fine_on11 a_fine_on11 FINE_ON11 2k
rout_fine_on12 a_fine_on12 FINE_ON12 2k
rout_fine_on13 a_fine_on13 FINE_ON13 2k
rout_fine_on14 a_fine_on14 FINE_ON14 2k
rout_fine_on15 a_fine_on15 FINE_ON15 2k
rout_fine_on16 a_fine_on16 FINE_ON16 2k
rout_fine_on17 a_fine_on17 FINE_ON17 2k
rout_fine_on18 a_fine_on18 FINE_ON18 2k
rout_fine_on19 a_fine_on19 FINE_ON19 2k
rout_fine_on20 a_fine_on20 FINE_ON20 2k
rout_fine_on21 a_fine_on21 FINE_ON21 2k
rout_fine_on22 a_fine_on22 FINE_ON22 2k
rout_fine_on23 a_fine_on23 FINE_ON23 2k
rout_fine_on24 a_fine_on24 FINE_ON24 2k
rout_fine_on25 a_fine_on25 FINE_ON25 2k
rout_fine_on26 a_fine_on26 FINE_ON26 2k
rout_fine_on27 a_fine_on27 FINE_ON27 2k
rout_fine_on28 a_fine_on28 FINE_ON28 2k
rout_fine_on29 a_fine_on29 FINE_ON29 2k
rout_fine_on30 a_fine_on30 FINE_ON30 2k
rout_fine_on31 a_fine_on31 FINE_ON31 2k
rout_fine_on32 a_fine_on32 FINE_ON32 2k
rout_fine_on33 a_fine_on33 FINE_ON33 2k
rout_fine_on34 a_fine_on34 FINE_ON34 2k
rout_fine_on35 a_fine_on35 FINE_ON35 2k
rout_fine_on36 a_fine_on36 FINE_ON36 2k
rout_fine_on37 a_fine_on37 FINE_ON37 2k
rout_fine_on38 a_fine_on38 FINE_ON38 2k
rout_fine_on39 a_fine_on39 FINE_ON39 2k
rout_fine_on40 a_fine_on40 FINE_ON40 2k
rout_fine_on41 a_fine_on41 FINE_ON41 2k
rout_fine_on42 a_fine_on42 FINE_ON42 2k
rout_fine_on43 a_fine_on43 FINE_ON43 2k
rout_fine_on44 a_fine_on44 FINE_ON44 2k
rout_fine_on45 a_fine_on45 FINE_ON45 2k
rout_fine_on46 a_fine_on46 FINE_ON46 2k
rout_fine_on47 a_fine_on47 FINE_ON47 2k
rout_fine_on48 a_fine_on48 FINE_ON48 2k
rout_fine_on49 a_fine_on49 FINE_ON49 2k
rout_fine_on50 a_fine_on50 FINE_ON50 2k
rout_fine_on51 a_fine_on51 FINE_ON51 2k
rout_fine_on52 a_fine_on52 FINE_ON52 2k
rout_fine_on53 a_fine_on53 FINE_ON53 2k
rout_fine_on54 a_fine_on54 FINE_ON54 2k
rout_fine_on55 a_fine_on55 FINE_ON55 2k
rout_fine_on56 a_fine_on56 FINE_ON56 2k
rout_fine_on57 a_fine_on57 FINE_ON57 2k
rout_fine_on58 a_fine_on58 FINE_ON58 2k
rout_fine_on59 a_fine_on59 FINE_ON59 2k
rout_fine_on60 a_fine_on60 FINE_ON60 2k
rout_fine_on61 a_fine_on61 FINE_ON61 2k
rout_fine_on62 a_fine_on62 FINE_ON62 2k
rout_fine_on63 a_fine_on63 FINE_ON63 2k
rout_holda1 a_holda1 HOLDA1 2k
rout_holda2 a_holda2 HOLDA2 2k
rout_holda3 a_holda3 HOLDA3 2k
rout_clrb1 a_clrb1 CLRB1 2k
rout_clrb2 a_clrb2 CLRB2 2k
rout_clrb3 a_clrb3 CLRB3 2k
rout_sel0 a_sel0 SEL0 2k
rout_sel1 a_sel1 SEL1 2k
rout_sel2 a_sel2 SEL2 2k
rout_ena a_ena ENA 2k
rout_enw a_enw ENW 2k
rout_ens a_ens ENS 2k
rout_locked a_locked LOCKED 2k
.ends controller
