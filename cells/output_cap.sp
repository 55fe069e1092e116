* output_cap
.subckt output_cap VOUT VSS

* 25 units of 36.5 um square give 50.1 pF at typical, area and edge together
xc1 VOUT VSS cap_cmim w=36.5u l=36.5u
xc2 VOUT VSS cap_cmim w=36.5u l=36.5u
xc3 VOUT VSS cap_cmim w=36.5u l=36.5u
xc4 VOUT VSS cap_cmim w=36.5u l=36.5u
xc5 VOUT VSS cap_cmim w=36.5u l=36.5u
xc6 VOUT VSS cap_cmim w=36.5u l=36.5u
xc7 VOUT VSS cap_cmim w=36.5u l=36.5u
xc8 VOUT VSS cap_cmim w=36.5u l=36.5u
xc9 VOUT VSS cap_cmim w=36.5u l=36.5u
xc10 VOUT VSS cap_cmim w=36.5u l=36.5u
xc11 VOUT VSS cap_cmim w=36.5u l=36.5u
xc12 VOUT VSS cap_cmim w=36.5u l=36.5u
xc13 VOUT VSS cap_cmim w=36.5u l=36.5u
xc14 VOUT VSS cap_cmim w=36.5u l=36.5u
xc15 VOUT VSS cap_cmim w=36.5u l=36.5u
xc16 VOUT VSS cap_cmim w=36.5u l=36.5u
xc17 VOUT VSS cap_cmim w=36.5u l=36.5u
xc18 VOUT VSS cap_cmim w=36.5u l=36.5u
xc19 VOUT VSS cap_cmim w=36.5u l=36.5u
xc20 VOUT VSS cap_cmim w=36.5u l=36.5u
xc21 VOUT VSS cap_cmim w=36.5u l=36.5u
xc22 VOUT VSS cap_cmim w=36.5u l=36.5u
xc23 VOUT VSS cap_cmim w=36.5u l=36.5u
xc24 VOUT VSS cap_cmim w=36.5u l=36.5u
xc25 VOUT VSS cap_cmim w=36.5u l=36.5u
.ends output_cap
