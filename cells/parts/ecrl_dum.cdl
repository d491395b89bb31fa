* ecrl_dum: constant-capacitance branch of one ecrl_and2 (a part of ecrl_xor2): node x,
* yb-[ab]-x-[a]-y, with its series reset x-[PC3]-mx-[PC2]-VSS.
.SUBCKT ecrl_dum a ab y yb PC2 PC3 VDD VSS
MX1 yb ab x VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX2 y a x VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX x PC3 mx VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX2 mx PC2 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
