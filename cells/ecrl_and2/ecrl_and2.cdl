* ecrl_and2: ECRL dual-rail AND2 / NAND2 (y = a.b, yb = NAND(a,b)), four-phase.
* Source: Khandekar et al., III.A (ECRL: cross-coupled pmos loads from the
* power-clock, differential nmos pull-down networks as in cascode voltage
* switch logic); Ye & Roy sec.2/3 for the constant-capacitance condition.
* Choices where the text is silent:
* - Pull-down networks are "fully connected" (the series node n1 is shared):
*   yb-[a]-n1-[b]-VSS and y-[ab]-n1, y-[bb]-VSS, so n1 is always joined to
*   one output and every node charges each cycle whatever the data.
* - Constant-capacitance (dummy) branch: MND (gate PC3) puts a third nmos
*   drain on yb so that y and yb carry the same diffusion (y: MN3, MN4, MRY;
*   yb: MN1, MND, MRYB); MRY/MRYB/MND clear both rails to VSS while PC3
*   (phase +2) is high, i.e. in this cell's wait phase, so no residual
*   |Vtp| charge carries from one cycle to the next.
* - Sizes for sg13_lv at 1.2 V and 10 fF per rail: all 0.60u (RC << T).
.SUBCKT ecrl_and2 a ab b bb y yb PC1 PC3 VDD VSS
*.PININFO a:I ab:I b:I bb:I y:O yb:O PC1:I PC3:I VDD:B VSS:B
MP1 y yb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 yb a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 y ab n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 y bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRY y PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRYB yb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MND yb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
