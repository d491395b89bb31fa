* senrec ECRL inverter/buffer, dual rail, four-phase (Khandekar et al., III.A, "ECRL inverter":
* cross-coupled pmos loads from the power-clock, nmos pull-downs driven by in and inb).
* Choices where the text is silent: sized for sg13_lv at 1.2 V (pmos 0.60u, nmos 0.60u, L 0.13u);
* pmos bulks on the NWell tie VDD (not on PC) because the template shares wells along a row.
* Constant-capacitance branch: a cross-coupled nmos pair (MN3, MN4) so that both rails carry the
* same devices (pmos drain + nmos drain + nmos cross drain + two gates) whatever the data, and the
* low rail is held at VSS through the hold phase (the 2N-2N2P form of ECRL).
* out = NOT in, outb = NOT inb (with inb = NOT in: out/outb is the dual-rail inverse of in/inb).
.SUBCKT ecrl_inv in inb out outb PC VDD VSS
MP1 out outb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 outb out PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 out in VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 outb inb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 out outb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 outb out VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
