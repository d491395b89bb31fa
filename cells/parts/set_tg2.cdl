* set_tg2: the next-stage (set-up) transmission gates of nsrb_buf: nmos z / pmos zb from m1 to PC1,
* nmos zb / pmos z from m2 to PC1.
* A part of a composed cell (senrec compose): both rails in one part, so that the power-clocks
* it uses stay inside it and few nets cross to the next part (the block's straps leave the
* composer four Metal3 tracks, tech/template.txt strap_tracks).
.SUBCKT set_tg2 m1 m2 z zb PC1 VDD VSS
MNS1 m1 z PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPS1 m1 zb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNS2 m2 zb PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPS2 m2 z PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
.ENDS
