* trng_bit: metastability random-bit cell: a power-clocked cross-coupled pair
* held balanced by an equalising transistor and released part-way up the
* power-clock ramp, so it resolves from the metastable point on noise
* (requirements.md, security cells). Output y/yb in PC1's hold phase.
* Choices where the text is silent:
* - Pair MP1/MN1, MP2/MN2 powered from PC1; equaliser MEQ (nmos y-yb) gated by
*   PC3 = the phase two after PC1 (high through PC1's wait, ramping down
*   during PC1's evaluate ramp), so the pair is released at about half Vdd.
* - Constant-capacitance branch: both halves identical; MEQ shares the
*   winner's residue with the loser in the wait phase, so every cycle starts
*   from the same balanced charge whatever the previous bit was.
* - Sizes: all 0.60u.
.SUBCKT trng_bit y yb PC1 PC3 VDD VSS
*.PININFO y:O yb:O PC1:I PC3:I VDD:B VSS:B
MP1 y yb PC1 VDD sg13_lv_pmos W=1.20u L=0.13u ng=2 m=1
MP2 yb y PC1 VDD sg13_lv_pmos W=1.20u L=0.13u ng=2 m=1
MN1 y yb VSS VSS sg13_lv_nmos W=1.20u L=0.13u ng=2 m=1
MN2 yb y VSS VSS sg13_lv_nmos W=1.20u L=0.13u ng=2 m=1
MEQ y PC3 yb VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
