* tamper_pc: power-clock charge-imbalance tamper sensor. Compares the hold
* level of a monitored power-clock line mon (the phase-1 line as seen at
* the protected logic) with the same phase taken from the clean reference
* strap PC1; flag = 1 in PC2's hold phase when mon falls short of PC1 by
* more than the designed offset (extra charge drawn on mon through the
* power-clock generator's output impedance lowers its level).
* Source: requirements.md (security cells); the comparator is an ECRL stage
* (Khandekar III.A) with a latching nmos pair (sense-amplifier form).
* Choices where the text is silent:
* - Sense nmos MSM (gate mon, 1.20u) against MSR (gate PC1, 0.60u): the 2:1
*   width ratio sets the trip point (stated and measured in the bench).
*   Each in series with a cross-coupled nmos so the winning rail's pull-down
*   turns off and both outputs reach full swing.
* - Cross-coupled pmos from the sensor's own power-clock PC2 (phase 2).
* - Constant-capacitance: MDR (gate PC1, 0.60u, drain/source VSS) makes the
*   gate load on PC1 equal to that on mon; reset nmos MR1/MR2 (gate PC4,
*   two phases after PC2) clear both rails every cycle.
.SUBCKT tamper_pc mon flag flagb PC1 PC2 PC4 VDD VSS
*.PININFO mon:I flag:O flagb:O PC1:I PC2:I PC4:I VDD:B VSS:B
MP1 flag flagb PC2 VDD sg13_lv_pmos W=1.20u L=0.13u ng=2 m=1
MP2 flagb flag PC2 VDD sg13_lv_pmos W=1.20u L=0.13u ng=2 m=1
MX1 flag flagb s1 VSS sg13_lv_nmos W=1.20u L=0.13u ng=2 m=1
MX2 flagb flag s2 VSS sg13_lv_nmos W=1.20u L=0.13u ng=2 m=1
MSM s1 mon VSS VSS sg13_lv_nmos W=1.20u L=0.13u ng=2 m=1
MSR s2 PC1 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MDR VSS PC1 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR1 flag PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MR2 flagb PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
