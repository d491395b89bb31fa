* nsrb_buf: next-stage-controlled reversible dual-rail buffer, six-phase
* (y = a in PC1's hold phase; z/zb is the NEXT stage's output, same value).
* Source: Ye & Roy sec.4, Fig.6(a) text: four transmission gates per branch
* (input x/xbar, isolation IS = Phi(i-2) / ISbar = Phi(i+1), control
* C = Phi(i+2) / Cbar = Phi(i-1), and a discharge set-up gate controlled by
* the next gate's output x(i+2)).
* Choices where the text is silent:
* - Keeper MK1/MK2 (cross-coupled nmos to VSS, as in 2N-2N2P ECRL): the text
*   leaves the uncharged rail floating ("stays at 0"); on sg13_lv, charge
*   sharing with the isolation device's inner node lifted it to 0.14-0.5 V,
*   above the 0.1 Vdd bound, so the rising rail now holds it at VSS.
* - Six-phase clock: ramp T, hold 2T, ramp T, low 2T (period 6T); pin PCn is
*   the phase n-1 after the own phase PC1 (PC4 is not used).
* - Charging path: PC1 -> input TG (a/ab) -> isolation TG (PC5/PC2) -> y.
*   Discharge path: y -> control TG (PC3/PC6) -> set-up TG (z/zb) -> PC1.
* - Constant-capacitance branch: the two branches are identical and exactly
*   one charges per cycle; both restoration paths are full transmission
*   gates, so the charged rail returns to 0 V (no residue, no reset device).
* - Sizes: all 0.60u.
.SUBCKT nsrb_buf a ab z zb y yb PC1 PC2 PC3 PC5 PC6 VDD VSS
*.PININFO a:I ab:I z:I zb:I y:O yb:O PC1:I PC2:I PC3:I PC5:I PC6:I VDD:B VSS:B
* branch y
MNA1 n1 a PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA1 n1 ab PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNI1 y PC5 n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPI1 y PC2 n1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNC1 y PC3 m1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPC1 y PC6 m1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNS1 m1 z PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPS1 m1 zb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
* branch yb
MNA2 n2 ab PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA2 n2 a PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNI2 yb PC5 n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPI2 yb PC2 n2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNC2 yb PC3 m2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPC2 yb PC6 m2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNS2 m2 zb PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPS2 m2 z PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
* keeper: cross-coupled nmos hold the uncharged rail at VSS
MK1 y yb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MK2 yb y VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
