* puf_bit: power-up PUF bit: a cross-coupled CMOS pair whose supply is the
* power-clock, released by the power-clock ramp (requirements.md, security
* cells). Output y/yb (complementary, full swing) in PC1's hold phase; the
* value is set by device mismatch.
* Choices where the text is silent:
* - Pair MP1/MN1, MP2/MN2 powered from PC1 (pmos sources on PC1), so it powers
*   up from 0 V on every cycle as PC1 ramps, like an SRAM cell at power-up.
* - Reset nmos MR1/MR2 (gate PC3 = phase+2, high while PC1 is low) return both
*   nodes to 0 V so no memory of the previous bit biases the next power-up;
*   they are also the constant-capacitance branch (both rails identical,
*   one charges per cycle).
* - Sizes: all 0.60u (Monte Carlo bias is reported, not sized for).
.SUBCKT puf_bit y yb PC1 PC3 VDD VSS
*.PININFO y:O yb:O PC1:I PC3:I VDD:B VSS:B
MP1 y yb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 y yb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 yb y VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR1 y PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR2 yb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
