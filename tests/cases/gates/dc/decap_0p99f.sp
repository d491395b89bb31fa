* decap-1fF/past: 0.99 fF, extracted equal to the schematic, 1 % under the 1 fF floor
.subckt decap VDD VSS
C1 VDD VSS 0.99f
.ends
