* tamper_pc: power-clock charge-imbalance tamper sensor. Compares the hold
* level of a monitored power-clock line mon (the phase-1 line as seen at
* the protected logic) with the same phase taken from the clean reference
* strap PC1; flag = 1 in PC3's hold phase when mon falls short of PC1 by
* more than the designed trip (extra charge drawn on mon through the
* power-clock generator's output impedance lowers its level).
* Source: requirements.md (security cells); stage 2 is an ECRL buffer
* (Khandekar III.A).
* Detection threshold (stated): flag = 1 when the hold level of mon is below
* about 0.82 x PC1, i.e. below 0.97-0.99 V at PC1 = 1.2 V (simulated trip:
* 0.974 V mos_tt, 0.993 V mos_ss, 0.946 V mos_ff); quiet at >= 1.14 V (5 %
* droop), flags at <= 0.84 V (30 % droop).
* Choices where the text is silent:
* - Stage 1 (decision, PC2): ratioed cross-coupled pmos pair MP1/MP2 from
*   PC2 with the sense nmos directly on its nodes: MSM (gate mon, 0.50u)
*   pulls a, MSR (gate PC1, 0.30u) pulls ab. It decides during PC2's ramp,
*   while mon and PC1 hold, by the 5:3 ratio of the sense conductances
*   W*(Vg-Vt): the side with the weaker pull-down rises and the pmos pair
*   regenerates (a high = mon weak = tamper). The pmos are sized to
*   regenerate during the ramp (decision at mon/PC1 hold level, not on their
*   ramp-down). Sense sources on PC3 (low while deciding) so the sense
*   devices turn off early in PC2's hold. Stage 1 is ratioed: its high node
*   is not full swing and it draws a static current while PC1 is high (the
*   price of a decision set by the width ratio); it is never an output.
*   The series form (sense under a cross-coupled nmos pair) was dropped: the
*   pair decided in subthreshold, where the sense devices carry no voltage,
*   so parasitics set the result (inverted at mos_ss).
* - Stage 2 (output, PC3): ECRL buffer MP3/MP4, MN3/MN4 reads a/ab in PC2's
*   hold and gives full-swing flag/flagb in PC3's hold (the flag is read a
*   phase after the decision). Reset nmos MR3/MR4 (gate PC1 = PC3's phase+2)
*   clear flag/flagb every cycle; stage 1 is cleared by MSM/MSR when PC1 and
*   mon rise while PC2 is low.
* - Constant capacitance: MDM (gate mon, 0.40u, drain/source VSS) makes the
*   gate load on mon (0.90u) equal to that on PC1 (MSR + MR3 + MR4).
.SUBCKT tamper_pc mon flag flagb PC1 PC2 PC3 VDD VSS
*.PININFO mon:I flag:O flagb:O PC1:I PC2:I PC3:I VDD:B VSS:B
MP1 a ab PC2 VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
MP2 ab a PC2 VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
MSM a mon PC3 VSS sg13_lv_nmos W=0.50u L=0.13u ng=1 m=1
MSR ab PC1 PC3 VSS sg13_lv_nmos W=0.30u L=0.13u ng=1 m=1
MDM VSS mon VSS VSS sg13_lv_nmos W=0.40u L=0.13u ng=1 m=1
MP3 flag flagb PC3 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP4 flagb flag PC3 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN3 flag ab VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 flagb a VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR3 flag PC1 VSS VSS sg13_lv_nmos W=0.30u L=0.13u ng=1 m=1
MR4 flagb PC1 VSS VSS sg13_lv_nmos W=0.30u L=0.13u ng=1 m=1
.ENDS
