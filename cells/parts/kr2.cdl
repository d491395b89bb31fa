* kr2: the keeper and reset nmos of both rails of scrb_buf and scrb_tg6: y and yb to VSS, gates yb
* and y (keeper) and PC4 (reset).
* A part of a composed cell (senrec compose): both rails in one part, so that the power-clocks
* it uses stay inside it and few nets cross to the next part (the block's straps leave the
* composer four Metal3 tracks, tech/template.txt strap_tracks).
.SUBCKT kr2 y yb PC4 VDD VSS
MK1 y yb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MK2 yb y VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR1 y PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR2 yb PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
