* scrb_buf: self-controlled partially reversible dual-rail buffer with
* isolation transistors, four-phase (y = a in PC1's hold phase).
* Source: Ye & Roy sec.3, Fig.3(a) text (isolation transistors IS1/IS2,
* controlling transistors C1/C2 in the restoration path) with the four-phase
* timing of the Fig.4 design (restoration transmission gate P = phase+1,
* Pbar = phase-1, i.e. "P1 = Phi2, Pbar = Phi4").
* Choices where the text is silent:
* - Keeper MK1/MK2 (cross-coupled nmos to VSS, as in 2N-2N2P ECRL): the text
*   leaves the uncharged rail floating ("stays at 0"); on sg13_lv, charge
*   sharing with the isolation device's inner node lifted it to 0.14-0.5 V,
*   above the 0.1 Vdd bound, so the rising rail now holds it at VSS.
* - Charging path per branch: PC1 -> input transmission gate (nmos gate a,
*   pmos gate ab) -> node n -> isolation pmos IS (gate = the other output)
*   -> output. When y rises, IS2 (gate y) turns off and isolates yb from its
*   input, so the input may ramp down during the hold phase.
* - Restoration path per branch: output -> control pmos C (gate = the other
*   output, self-control) -> transmission gate P (nmos PC2, pmos PC4) -> PC1.
* - Constant-capacitance branch: the two branches are identical and exactly
*   one charges per cycle; reset nmos MR1/MR2 (gate PC3, phase +2) clear
*   the |Vtp| residue the pmos restoration path leaves, so each cycle starts
*   from 0 V on both rails and draws the same charge whatever the data.
* - Pin roles: PCn is the phase n-1 after the cell's own phase PC1.
* - Sizes: all 0.60u (10 fF per rail at T >= 1 ns).
.SUBCKT scrb_buf a ab y yb PC1 PC2 PC3 PC4 VDD VSS
*.PININFO a:I ab:I y:O yb:O PC1:I PC2:I PC3:I PC4:I VDD:B VSS:B
* branch y
MNA1 n1 a PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA1 n1 ab PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPI1 y yb n1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPC1 y yb m1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNP1 m1 PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPP1 m1 PC4 PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MR1 y PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
* branch yb
MNA2 n2 ab PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPA2 n2 a PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPI2 yb y n2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPC2 yb y m2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNP2 m2 PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MPP2 m2 PC4 PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MR2 yb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
* keeper: cross-coupled nmos hold the uncharged rail at VSS
MK1 y yb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MK2 yb y VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
