* ctl_tg2: the control transmission gates of nsrb_buf's restoration paths: nmos PC3 / pmos PC6 from y
* to m1 and from yb to m2.
* A part of a composed cell (senrec compose): both rails in one part, so that the power-clocks
* it uses stay inside it and few nets cross to the next part (the block's straps leave the
* composer four Metal3 tracks, tech/template.txt strap_tracks).
.SUBCKT ctl_tg2 y yb m1 m2 PC3 PC6 VDD VSS
MNC1 y PC3 m1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPC1 y PC6 m1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNC2 yb PC3 m2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPC2 yb PC6 m2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
