* decap-1fF/inside: 1.01 fF, extracted equal to the schematic, 1 % over the 1 fF floor
.subckt decap VDD VSS
C1 VDD VSS 1.01f
.ends
