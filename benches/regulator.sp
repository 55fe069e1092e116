* regulator
* The macro and its controller, with the bench's pin drivers. A deck that includes
* this sets start (coarse units), and defines en_source, the load and the analysis.
.include ../cells/patrol_rail.sp
.include ../cells/controller.sp

* macro and controller
xmacro vin 0 vout vref clk ena enw coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ coarse_on6 coarse_on7 coarse_on8 coarse_on9 coarse_on10 coarse_on11 coarse_on12 coarse_on13 coarse_on14
+ coarse_on15 coarse_on16 coarse_on17 coarse_on18 coarse_on19 coarse_on20 coarse_on21 coarse_on22 coarse_on23
+ coarse_on24 coarse_on25 coarse_on26 coarse_on27 coarse_on28 coarse_on29 coarse_on30 coarse_on31 coarse_on32
+ coarse_on33 coarse_on34 coarse_on35 coarse_on36 coarse_on37 coarse_on38 coarse_on39 coarse_on40 coarse_on41
+ coarse_on42 coarse_on43 coarse_on44 coarse_on45 coarse_on46 coarse_on47 coarse_on48 coarse_on49 coarse_on50
+ coarse_on51 coarse_on52 coarse_on53 coarse_on54 coarse_on55 coarse_on56 coarse_on57 coarse_on58 coarse_on59
+ coarse_on60 coarse_on61 coarse_on62 coarse_on63 fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5
+ fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15 fine_on16
+ fine_on17 fine_on18 fine_on19 fine_on20 fine_on21 fine_on22 fine_on23 fine_on24 fine_on25 fine_on26
+ fine_on27 fine_on28 fine_on29 fine_on30 fine_on31 fine_on32 fine_on33 fine_on34 fine_on35 fine_on36
+ fine_on37 fine_on38 fine_on39 fine_on40 fine_on41 fine_on42 fine_on43 fine_on44 fine_on45 fine_on46
+ fine_on47 fine_on48 fine_on49 fine_on50 fine_on51 fine_on52 fine_on53 fine_on54 fine_on55 fine_on56
+ fine_on57 fine_on58 fine_on59 fine_on60 fine_on61 fine_on62 fine_on63 holda1 holda2 holda3 clrb1 clrb2 clrb3
+ sel0 sel1 sel2 ens dt0 dt1 dt2 dt3 dt4 dt5 dt6 droop1 droop2 droop3 rise1 rise2 rise3 async1 async2 async3
+ bleed1 bleed2 bleed3 str0 str1 up patrol_rail
xcontrol vin 0 clk rst_n en up dt0 dt1 dt2 dt3 dt4 dt5 dt6 droop1 droop2 droop3 rise1 rise2 rise3 async1
+ async2 async3 bleed1 bleed2 bleed3 str0 str1 range0 range1 start0 start1 start2 start3 start4 start5
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7 coarse_on8
+ coarse_on9 coarse_on10 coarse_on11 coarse_on12 coarse_on13 coarse_on14 coarse_on15 coarse_on16 coarse_on17
+ coarse_on18 coarse_on19 coarse_on20 coarse_on21 coarse_on22 coarse_on23 coarse_on24 coarse_on25 coarse_on26
+ coarse_on27 coarse_on28 coarse_on29 coarse_on30 coarse_on31 coarse_on32 coarse_on33 coarse_on34 coarse_on35
+ coarse_on36 coarse_on37 coarse_on38 coarse_on39 coarse_on40 coarse_on41 coarse_on42 coarse_on43 coarse_on44
+ coarse_on45 coarse_on46 coarse_on47 coarse_on48 coarse_on49 coarse_on50 coarse_on51 coarse_on52 coarse_on53
+ coarse_on54 coarse_on55 coarse_on56 coarse_on57 coarse_on58 coarse_on59 coarse_on60 coarse_on61 coarse_on62
+ coarse_on63 fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9
+ fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15 fine_on16 fine_on17 fine_on18 fine_on19
+ fine_on20 fine_on21 fine_on22 fine_on23 fine_on24 fine_on25 fine_on26 fine_on27 fine_on28 fine_on29
+ fine_on30 fine_on31 fine_on32 fine_on33 fine_on34 fine_on35 fine_on36 fine_on37 fine_on38 fine_on39
+ fine_on40 fine_on41 fine_on42 fine_on43 fine_on44 fine_on45 fine_on46 fine_on47 fine_on48 fine_on49
+ fine_on50 fine_on51 fine_on52 fine_on53 fine_on54 fine_on55 fine_on56 fine_on57 fine_on58 fine_on59
+ fine_on60 fine_on61 fine_on62 fine_on63 holda1 holda2 holda3 clrb1 clrb2 clrb3 sel0 sel1 sel2 ena enw ens
+ locked controller

* supply through its 0.1 Ohm
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.1

* reference through 10 kOhm
vreference vref_source 0 0.5
rreference vref_source vref 10k

* 50 MHz clock through 50 Ohm, 100 ps edges
vclock clk_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clk_source clk 50

* power-on reset, released at 20 ns
vreset rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rreset rst_source rst_n 1k
renable en_source en 1k

* range from the supply: the lowest entry not below VIN - 1.0 V
.param range_code = {(vdd > 1.1001 ? 1 : 0) + (vdd > 1.1701 ? 1 : 0) + (vdd > 1.2501 ? 1 : 0)}
vrange0 range0_source 0 {vdd * (range_code - 2 * floor(range_code / 2))}
vrange1 range1_source 0 {vdd * floor(range_code / 2)}
rrange0 range0_source range0 1k
rrange1 range1_source range1 1k

* start code pins
vstart0 start0_source 0 {vdd * (floor(start / 1) - 2 * floor(start / 2))}
rstart0 start0_source start0 1k
vstart1 start1_source 0 {vdd * (floor(start / 2) - 2 * floor(start / 4))}
rstart1 start1_source start1 1k
vstart2 start2_source 0 {vdd * (floor(start / 4) - 2 * floor(start / 8))}
rstart2 start2_source start2 1k
vstart3 start3_source 0 {vdd * (floor(start / 8) - 2 * floor(start / 16))}
rstart3 start3_source start3 1k
vstart4 start4_source 0 {vdd * (floor(start / 16) - 2 * floor(start / 32))}
rstart4 start4_source start4 1k
vstart5 start5_source 0 {vdd * (floor(start / 32) - 2 * floor(start / 64))}
rstart5 start5_source start5 1k
