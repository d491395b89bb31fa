* decap/past: extracted 9.9 fF, 1 % below the schematic 10 fF
.subckt decap VDD VSS
C1 VDD VSS 9.9f
.ends
