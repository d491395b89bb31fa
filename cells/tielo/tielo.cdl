* senrec tie-low (template cell): the nmos holds LO at VSS, gated by the pmos-held high node.
.SUBCKT tielo LO VDD VSS
MN1 LO nhi VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1 nhi LO VDD VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
