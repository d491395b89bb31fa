* twins_nomirror: MP2 is wider than MP1, so MP1 has no mirror image under twins in/inb, out/outb
.SUBCKT c in inb out outb VDD VSS
MN1 out inb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1 out inb VDD VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN2 outb in VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP2 outb in VDD VDD sg13_lv_pmos W=0.80u L=0.13u ng=1 m=1
.ENDS
