* decap schematic of 10 fF (decap/past, decap/inside)
.subckt decap VDD VSS
C1 VDD VSS 10f
.ends
