* ecrl_ld: load and output reset of one ecrl_and2 (a part of ecrl_xor2): the cross-coupled
* pmos pair MP1/MP2 from PC1 and the two series resets of the outputs (gate PC3 then PC2, to
* PC1): y-[PC3]-my-[PC2]-PC1-[PC2]-myb-[PC3]-yb.
.SUBCKT ecrl_ld y yb PC1 PC2 PC3 VDD VSS
MP1 y yb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MRY y PC3 my VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRY2 my PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRYB2 myb PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRYB yb PC3 myb VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
