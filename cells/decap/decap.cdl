* senrec decoupling cell (template cell): a tie pair sets hi/lo, then an nmos gate on hi and a
* pmos gate on lo, their sources and drains on the rails, hold charge between VDD and VSS.
.SUBCKT decap VDD VSS
MP1 hi lo VDD VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 lo hi VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNC VSS hi VSS VSS sg13_lv_nmos W=1.80u L=0.13u ng=2 m=1
MPC VDD lo VDD VDD sg13_lv_pmos W=2.00u L=0.13u ng=2 m=1
.ENDS
