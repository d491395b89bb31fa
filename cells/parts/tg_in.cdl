* tg_in: input stage of one rail of the six-phase buffers (nsrb_buf, scrb_tg6): the input
* transmission gate (nmos a, pmos ab) from PC1 to node n, and the isolation transmission gate
* (nmos PC5, pmos PC2) from n to the output y. A part of a composed cell (`parts:` in its
* generator input): the other rail is the same part with a/ab and y/yb swapped. The composed
* cell's own CDL (cells/<cell>/<cell>.cdl) stays the LVS reference.
.SUBCKT tg_in a ab y PC1 PC2 PC5 VDD VSS
MNA n a PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA n ab PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNI y PC5 n VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPI y PC2 n VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
