* scrb_tg6: self-controlled partially reversible dual-rail buffer whose
* isolation transistor is a transmission gate, six-phase (y = a in PC1's
* hold phase).
* Source: Ye & Roy sec.3 last paragraph ("replacing the isolation transistor
* by transmission gate ... six phase power/clock") and sec.6 "design three";
* isolation/control timing from sec.4 (IS = Phi(i-2), ISbar = Phi(i+1),
* C = Phi(i+2), Cbar = Phi(i-1)).
* Choices where the text is silent:
* - Keeper MK1/MK2 (cross-coupled nmos to VSS, as in 2N-2N2P ECRL): the text
*   leaves the uncharged rail floating ("stays at 0"); on sg13_lv, charge
*   sharing with the isolation device's inner node lifted it to 0.14-0.5 V,
*   above the 0.1 Vdd bound, so the rising rail now holds it at VSS.
* - Six-phase clock: ramp T, hold 2T, ramp T, low 2T (period 6T), phase n
*   lags phase n-1 by T; pin PCn is the phase n-1 after the own phase PC1.
* - Charging path per branch: PC1 -> input TG (a/ab) -> isolation TG (nmos
*   PC5 = phase-2, pmos PC2 = phase+1) -> output.
* - Restoration path per branch: output -> control pmos C (gate = other
*   output, self-control as in Fig.3) -> TG (nmos PC3 = phase+2, pmos PC6 =
*   phase-1, on only during the own restoration ramp) -> PC1.
* - Constant-capacitance branch: identical branches, one charges per cycle;
*   reset nmos (gate PC4 = phase+3, high while PC1 is low) clear the |Vtp|
*   residue so each cycle starts from 0 V on both rails.
* - Sizes: all 0.60u.
.SUBCKT scrb_tg6 a ab y yb PC1 PC2 PC3 PC4 PC5 PC6 VDD VSS
*.PININFO a:I ab:I y:O yb:O PC1:I PC2:I PC3:I PC4:I PC5:I PC6:I VDD:B VSS:B
* branch y
MNA1 n1 a PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA1 n1 ab PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNI1 y PC5 n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPI1 y PC2 n1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPC1 y yb m1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNP1 m1 PC3 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPP1 m1 PC6 PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MR1 y PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
* branch yb
MNA2 n2 ab PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA2 n2 a PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNI2 yb PC5 n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPI2 yb PC2 n2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPC2 yb y m2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNP2 m2 PC3 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPP2 m2 PC6 PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MR2 yb PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
* keeper: cross-coupled nmos hold the uncharged rail at VSS
MK1 y yb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MK2 yb y VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
