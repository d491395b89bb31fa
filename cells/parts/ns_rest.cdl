* ns_rest: restoration path and keeper of one rail of nsrb_buf: the control transmission gate
* (nmos PC3, pmos PC6) from y to m, the next-stage transmission gate (nmos z, pmos zb) from m to
* PC1, and the keeper nmos (gate yb) from y to VSS. A part of a composed cell; the other rail is
* the same part with y/yb and z/zb swapped.
.SUBCKT ns_rest y yb z zb PC1 PC3 PC6 VDD VSS
MNC y PC3 m VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPC y PC6 m VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNS m z PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPS m zb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MK y yb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
