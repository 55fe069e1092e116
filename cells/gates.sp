* gates
* Static CMOS gates for the latches and drivers of async_array and bleeder.
* wn and wp are the widths of one NMOS and one PMOS, all at minimum length.

.subckt inverter A Y VDD VSS wn=0.3u wp=0.6u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends inverter

.subckt nor2 A B Y VDD VSS wn=0.3u wp=1.2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
xpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B mid VDD sg13_lv_pmos w={wp} l=0.13u
.ends nor2

.subckt nor3 A B C Y VDD VSS wn=0.3u wp=1.8u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnc Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u
xpa mid1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb mid2 B mid1 VDD sg13_lv_pmos w={wp} l=0.13u
xpc Y C mid2 VDD sg13_lv_pmos w={wp} l=0.13u
.ends nor3

.subckt nand2 A B Y VDD VSS wn=0.6u wp=0.6u
xna Y A mid VSS sg13_lv_nmos w={wn} l=0.13u
xnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends nand2
