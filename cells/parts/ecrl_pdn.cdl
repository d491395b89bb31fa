* ecrl_pdn: pull-down network of one ecrl_and2 (a part of ecrl_xor2) with the series reset of
* its inner node n1 (gate PC3 then PC2, to VSS): the chain
* yb-[a]-n1-[ab]-y-[bb]-VSS-[PC2]-mn-[PC3]-n1-[b]-VSS.
.SUBCKT ecrl_pdn a ab b bb y yb PC2 PC3 VDD VSS
MN1 yb a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 y ab n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 y bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN2 mn PC2 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN n1 PC3 mn VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
