* iso_tg2: the isolation transmission gates of both rails (nsrb_buf, scrb_tg6): nmos PC5 / pmos PC2
* from n1 to y and from n2 to yb.
* A part of a composed cell (senrec compose): both rails in one part, so that the power-clocks
* it uses stay inside it and few nets cross to the next part (the block's straps leave the
* composer four Metal3 tracks, tech/template.txt strap_tracks).
.SUBCKT iso_tg2 n1 n2 y yb PC2 PC5 VDD VSS
MNI1 y PC5 n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPI1 y PC2 n1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNI2 yb PC5 n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPI2 yb PC2 n2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
