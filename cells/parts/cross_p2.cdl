* cross_p2: the cross-coupled restoration pmos of scrb_buf and scrb_tg6: y to m1 (gate yb), yb to m2
* (gate y).
* A part of a composed cell (senrec compose): both rails in one part, so that the power-clocks
* it uses stay inside it and few nets cross to the next part (the block's straps leave the
* composer four Metal3 tracks, tech/template.txt strap_tracks).
.SUBCKT cross_p2 y yb m1 m2 VDD VSS
MPC1 y yb m1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPC2 yb y m2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
