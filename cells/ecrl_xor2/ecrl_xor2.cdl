* ecrl_xor2: dual-rail XOR2 from three dual-rail ECRL AND2s in one cell, four-phase.
* Source: Ye & Roy sec.6 ("three 2-input AND gates can form an 2-input XOR")
* and Fig.5; the users' list: "an XOR built from three dual-rail AND2s".
* Each AND2 is the balanced 16-device ecrl_and2 (dummy node x fully connected
* the other way; every node reset through two nmos in series gated by the
* AND's second and third clock, outputs to its own clock, inner nodes to VSS;
* cells/ecrl_and2/ecrl_and2.cdl has the reasons). Device names carry the
* stage: _P, _Q (PC1), _R (PC2).
* Choices where the text is silent:
* - Stage 1 (PC1; resets PC3 then PC2): P = a.bb (a AND NOT b): the AND2 with
*   b's rails swapped; Q = ab.b (NOT a AND b): a's rails swapped. Each has its
*   complement rail pb, qb.
* - Stage 2 (PC2, one phase later; resets PC4 then PC3, outputs to PC2):
*   R = pb.qb (NOT P AND NOT Q) = XNOR; the XOR is its complement rail, so pin
*   y is stage 2's NAND node and yb its AND node. Output valid in PC2's hold
*   phase (latency one phase), as the Verilog model says.
* - Constant-capacitance branches: each AND2's own (node x and its reset).
* - All devices 0.60u; 48 transistors.
.SUBCKT ecrl_xor2 a ab b bb y yb PC1 PC2 PC3 PC4 VDD VSS
*.PININFO a:I ab:I b:I bb:I y:O yb:O PC1:I PC2:I PC3:I PC4:I VDD:B VSS:B
* AND P = a.bb
MRYB_P pb PC3 myb_p VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4_P p b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1_P p pb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2_P pb p PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MRY2_P my_p PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3_P p ab n1_p VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX1_P pb ab x_p VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN1_P pb a n1_p VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2_P n1_p bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX2_P mx_p PC2 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRYB2_P myb_p PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX2_P p a x_p VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN_P n1_p PC3 mn_p VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRY_P p PC3 my_p VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN2_P mn_p PC2 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX_P x_p PC3 mx_p VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
* AND Q = ab.b
MRYB_Q qb PC3 myb_q VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4_Q q bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1_Q q qb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2_Q qb q PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MRY2_Q my_q PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3_Q q a n1_q VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX1_Q qb a x_q VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN1_Q qb ab n1_q VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2_Q n1_q b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX2_Q mx_q PC2 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRYB2_Q myb_q PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX2_Q q ab x_q VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN_Q n1_q PC3 mn_q VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRY_Q q PC3 my_q VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN2_Q mn_q PC2 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX_Q x_q PC3 mx_q VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
* AND R = pb.qb: true rail yb (XNOR), false rail y (XOR)
MRYB_R y PC4 myb_r VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4_R yb q VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1_R yb y PC2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2_R y yb PC2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MRY2_R my_r PC3 PC2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3_R yb p n1_r VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX1_R y p x_r VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN1_R y pb n1_r VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2_R n1_r qb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX2_R mx_r PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRYB2_R myb_r PC3 PC2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX2_R yb pb x_r VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN_R n1_r PC4 mn_r VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRY_R yb PC4 my_r VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN2_R mn_r PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX_R x_r PC4 mx_r VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
