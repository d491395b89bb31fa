* iso_in: input stage of one rail of scrb_buf: the input transmission gate (nmos a, pmos ab)
* from PC1 to node n and the isolation pmos (gate yb) from n to the output y. A part of a
* composed cell; the other rail is the same part with a/ab and y/yb swapped.
.SUBCKT iso_in a ab y yb PC1 VDD VSS
MNA n a PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA n ab PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPI y yb n VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
