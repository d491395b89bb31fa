* in_tg2: the input transmission gates of both rails of nsrb_buf, scrb_buf and scrb_tg6: nmos a / pmos ab
* from PC1 to n1 (rail y), nmos ab / pmos a from PC1 to n2 (rail yb).
* A part of a composed cell (senrec compose): both rails in one part, so that the power-clocks
* it uses stay inside it and few nets cross to the next part (the block's straps leave the
* composer four Metal3 tracks, tech/template.txt strap_tracks).
.SUBCKT in_tg2 a ab n1 n2 PC1 VDD VSS
MNA1 n1 a PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA1 n1 ab PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNA2 n2 ab PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA2 n2 a PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
