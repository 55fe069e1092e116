* gates

* Split wide devices with ng. A 38 um single-finger PMOS switched twice as slowly as the same
* width in fingers of 4.8 um.
.subckt inverter A Y VDD VSS wn=0.3u wp=0.6u ng=1
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends inverter

* A is the input next to the output, so it should be the late one
.subckt nand2 A B Y VDD VSS wn=0.6u wp=0.6u ng=1
xna Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
xnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends nand2

.subckt nand3 A B C Y VDD VSS wn=0.9u wp=0.6u
xna Y A mid1 VSS sg13_lv_nmos w={wn} l=0.13u
xnb mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.13u
xnc mid2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends nand3

* A is the input next to the output, so it should be the late one
.subckt nor2 A B Y VDD VSS wn=0.3u wp=1.2u ng=1
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
xpb mid B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
xpa Y A mid VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends nor2

.subckt nor3 A B C Y VDD VSS wn=0.3u wp=1.8u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnc Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u
xpc mid2 C VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb mid1 B mid2 VDD sg13_lv_pmos w={wp} l=0.13u
xpa Y A mid1 VDD sg13_lv_pmos w={wp} l=0.13u
.ends nor3

* DISABLE_j is low while ENW is high and SEL is at most j
.subckt class_decoder ENW SEL0 SEL1 SEL2 ENW_B DISABLE0 DISABLE1 DISABLE2 DISABLE3 DISABLE4
+ DISABLE5 DISABLE6 VIN VSS

* invert the inputs
xenw ENW ENW_B VIN VSS inverter wn=0.6u wp=1.2u
xs2 SEL2 sel2_b VIN VSS inverter

* decode each class bound
xle0 SEL0 SEL1 SEL2 le0 VIN VSS nor3
xle1 SEL1 SEL2 le1 VIN VSS nor2
xs10 SEL1 SEL0 sel10_b VIN VSS nand2
xs10i sel10_b sel10 VIN VSS inverter
xle2 sel10 SEL2 le2 VIN VSS nor2
xs1o SEL1 SEL0 sel1o_b VIN VSS nor2
xs1oi sel1o_b sel1o VIN VSS inverter
xle4 sel1o SEL2 le4 VIN VSS nand2
xle5 SEL1 SEL2 le5 VIN VSS nand2
xle6 SEL0 SEL1 SEL2 le6 VIN VSS nand3

* gate every bound with ENW
xd0 le0 ENW DISABLE0 VIN VSS nand2
xd1 le1 ENW DISABLE1 VIN VSS nand2
xd2 le2 ENW DISABLE2 VIN VSS nand2
xd3 sel2_b ENW DISABLE3 VIN VSS nand2
xd4 le4 ENW DISABLE4 VIN VSS nand2
xd5 le5 ENW DISABLE5 VIN VSS nand2
xd6 le6 ENW DISABLE6 VIN VSS nand2
.ends class_decoder
