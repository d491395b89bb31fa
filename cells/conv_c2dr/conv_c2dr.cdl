* conv_c2dr: CMOS-to-dual-rail converter: static CMOS input d (stable while
* PC1 evaluates and holds), power-clocked dual-rail output y = d, yb = NOT d
* in PC1's hold phase.
* Source: the requirements (the converters, specification §1.13); the output stage is an ECRL gate
* (Khandekar III.A) whose pull-downs are driven by d and a static CMOS
* inverter's d-bar.
* Choices where the text is silent:
* - Static inverter MPI/MNI on VDD/VSS makes db (the only data-dependent
*   VDD current in the cell, at the CMOS boundary).
* - Constant-capacitance branch: both ECRL halves identical; reset nmos
*   MR1/MR2 (PC3 = phase+2) clear both rails in PC1's wait phase.
* - Sizes: all 0.60u, inverter pmos 0.90u.
.SUBCKT conv_c2dr d y yb PC1 PC3 VDD VSS
*.PININFO d:I y:O yb:O PC1:I PC3:I VDD:B VSS:B
MPI db d VDD VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
MNI db d VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1 y yb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 y db VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 yb d VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR1 y PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR2 yb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
