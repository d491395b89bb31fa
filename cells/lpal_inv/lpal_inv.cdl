* lpal_inv: LPAL (latched pass-transistor adiabatic logic) dual-rail inverter
* with mode select (out = NOT in while mode = 1; outputs held while mode = 0).
* Source: Khandekar et al., III.C, Fig.5: a PAL inverter (nmos pass
* transistors from the power-clock, cross-coupled pmos) plus the mode-select
* transistors PM1/NM1 that disconnect the cell from the power-clock PC.
* Choices where the text is silent:
* - PM1/NM1 form a transmission gate PC -> vp (NM1 gate mode, PM1 gate modeb);
*   mode/modeb are static CMOS levels.
* - "Latched": a cross-coupled nmos pair to VSS holds the low rail, which
*   also clears the previous cycle's |Vtp| residue when the other rail rises;
*   with mode = 0 set in a hold phase the latch keeps both rails.
* - Constant-capacitance branch: the two halves are identical and one charges
*   per cycle. No reset device (it would erase the held state in mode 0).
* - Sizes: all 0.60u.
.SUBCKT lpal_inv in inb out outb mode modeb PC VDD VSS
*.PININFO in:I inb:I out:O outb:O mode:I modeb:I PC:I VDD:B VSS:B
MNM1 vp mode PC VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPM1 vp modeb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNA out inb vp VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNB outb in vp VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1 out outb vp VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 outb out vp VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 out outb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 outb out VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
