* unroutable: tamper_pc's circuit (cells/tamper_pc) with every nmos at 1.00u, the widest finger the template
* allows, and the pmos at 1.00u and 1.20u: 3 channel tracks on the Metal1 grid, 4 at the narrow pitch; every rung of
* place-route's ladder proves its placements unroutable (the error names the rungs and the nets in conflict)
.SUBCKT c mon flag flagb PC1 PC2 PC3 VDD VSS
MP1 a ab PC2 VDD sg13_lv_pmos W=1.20u L=0.13u ng=1 m=1
MP2 ab a PC2 VDD sg13_lv_pmos W=1.20u L=0.13u ng=1 m=1
MSM a mon PC3 VSS sg13_lv_nmos W=1.00u L=0.13u ng=1 m=1
MSR ab PC1 PC3 VSS sg13_lv_nmos W=1.00u L=0.13u ng=1 m=1
MDM VSS mon VSS VSS sg13_lv_nmos W=1.00u L=0.13u ng=1 m=1
MP3 flag flagb PC3 VDD sg13_lv_pmos W=1.00u L=0.13u ng=1 m=1
MP4 flagb flag PC3 VDD sg13_lv_pmos W=1.00u L=0.13u ng=1 m=1
MN3 flag ab VSS VSS sg13_lv_nmos W=1.00u L=0.13u ng=1 m=1
MN4 flagb a VSS VSS sg13_lv_nmos W=1.00u L=0.13u ng=1 m=1
MR3 flag PC1 VSS VSS sg13_lv_nmos W=1.00u L=0.13u ng=1 m=1
MR4 flagb PC1 VSS VSS sg13_lv_nmos W=1.00u L=0.13u ng=1 m=1
.ENDS
