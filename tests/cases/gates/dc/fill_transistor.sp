* dc-fill/transistor: a fill holding one transistor (every terminal on VSS: no current)
.subckt fill1 VDD VSS
XM1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
