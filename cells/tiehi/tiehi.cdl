* senrec tie-high (template cell): the pmos holds HI at VDD, gated by the nmos-held low node.
.SUBCKT tiehi HI VDD VSS
MP1 HI nlo VDD VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 nlo HI VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
