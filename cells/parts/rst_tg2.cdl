* rst_tg2: the restoration transmission gates of scrb_buf and scrb_tg6: nmos PC3 / pmos PC6 from m1
* to PC1 and from m2 to PC1.
* A part of a composed cell (senrec compose): both rails in one part, so that the power-clocks
* it uses stay inside it and few nets cross to the next part (the block's straps leave the
* composer four Metal3 tracks, tech/template.txt strap_tracks).
.SUBCKT rst_tg2 m1 m2 PC1 PC3 PC6 VDD VSS
MNP1 m1 PC3 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPP1 m1 PC6 PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNP2 m2 PC3 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPP2 m2 PC6 PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
