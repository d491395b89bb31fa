* decap/inside: extracted 10 fF, equal to the schematic
.subckt decap VDD VSS
C1 VDD VSS 10f
.ends
