* keep2: the cross-coupled keeper of nsrb_buf: nmos from y to VSS (gate yb) and from yb to VSS (gate y).
* A part of a composed cell (senrec compose): both rails in one part, so that the power-clocks
* it uses stay inside it and few nets cross to the next part (the block's straps leave the
* composer four Metal3 tracks, tech/template.txt strap_tracks).
.SUBCKT keep2 y yb VDD VSS
MK1 y yb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MK2 yb y VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
