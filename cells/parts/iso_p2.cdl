* iso_p2: the isolation pmos of both rails of scrb_buf: y to n1 (gate yb), yb to n2 (gate y).
* A part of a composed cell (senrec compose): both rails in one part, so that the power-clocks
* it uses stay inside it and few nets cross to the next part (the block's straps leave the
* composer four Metal3 tracks, tech/template.txt strap_tracks).
.SUBCKT iso_p2 y yb n1 n2 VDD VSS
MPI1 y yb n1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPI2 yb y n2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
