* tg_rest: restoration path, reset and keeper of one rail of the self-controlled buffers
* (scrb_tg6 as written; scrb_buf with its clocks renamed in its part_nets): control pmos (gate
* yb) from y to m, restoration transmission gate (nmos PC3, pmos PC6) from m to PC1, reset nmos
* (PC4) and the keeper nmos (gate yb) from y to VSS. A part of a composed cell; the other rail
* is the same part with y/yb swapped.
.SUBCKT tg_rest y yb PC1 PC3 PC4 PC6 VDD VSS
MPC y yb m VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNP m PC3 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPP m PC6 PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MR y PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MK y yb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
