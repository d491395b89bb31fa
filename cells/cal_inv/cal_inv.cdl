* cal_inv: CAL (clocked CMOS adiabatic logic) dual-rail inverter with the
* CX auxiliary timing control (out = NOT in in PC1's hold phase).
* Source: Khandekar et al., III.B, Fig.4(a): cross-coupled CMOS inverters
* MP0/MN2, MP1/MN3 powered by the power-clock; logic nmos MN1 (in) and MN4
* (inb) each in series with a CX-gated nmos (MN0, MN5).
* Choices where the text is silent:
* - CX is pin PC4, driven in this library by the power-clock one phase
*   earlier (phase 4 when PC1 is phase 1): high while PC1 evaluates, low in
*   PC1's hold, so the latch alone holds the output. The paper's single-phase
*   use (CX alternating cycles) is the same circuit with another CX source.
* - Constant-capacitance branch: the two halves are identical, one charges
*   per cycle; reset nmos MR1/MR2 (gate PC3 = phase+2, high in PC1's wait)
*   clear the |Vtp| residue of the restoration, so the supply charge does
*   not depend on the previous data.
* - Sizes: all 0.60u.
.SUBCKT cal_inv in inb out outb PC1 PC3 PC4 VDD VSS
*.PININFO in:I inb:I out:O outb:O PC1:I PC3:I PC4:I VDD:B VSS:B
MP0 out outb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP1 outb out PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN2 out outb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 outb out VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN1 out in x1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN0 x1 PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 outb inb x2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN5 x2 PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR1 out PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR2 outb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
