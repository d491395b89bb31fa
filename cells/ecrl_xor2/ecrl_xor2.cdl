* ecrl_xor2: dual-rail XOR2 from three dual-rail ECRL AND2s in one cell.
* Source: Ye & Roy sec.6 ("three 2-input AND gates can form an 2-input XOR")
* and Fig.5; each AND2 is the former 9-device ecrl_and2 circuit (Khandekar
* III.A style), not the balanced 12-device form ecrl_and2 has now (dummy node
* x, a reset per inner node: docs/circuits.md); this cell has no layout yet.
* Choices where the text is silent:
* - Stage 1 (power-clock PC1): P = a.bb (a AND NOT b), Q = ab.b (NOT a AND b),
*   each with its complement rail (pb, qb).
* - Stage 2 (PC2, one phase later): R = pb.qb (NOT P AND NOT Q) = XNOR;
*   the XOR is its complement rail, so pin y is stage 2's "NAND" node and
*   yb its "AND" node. Output valid in PC2's hold phase (latency one phase).
* - Constant-capacitance (dummy) branches: as the former ecrl_and2, a dummy nmos on the
*   series-network output of every AND plus reset nmos on every rail,
*   gated two phases later (stage 1 by PC3, stage 2 by PC4).
* - All devices 0.60u; 27 transistors.
.SUBCKT ecrl_xor2 a ab b bb y yb PC1 PC2 PC3 PC4 VDD VSS
*.PININFO a:I ab:I b:I bb:I y:O yb:O PC1:I PC2:I PC3:I PC4:I VDD:B VSS:B
* AND P = a.bb : true rail p, false rail pb
MPP1 p pb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPP2 pb p PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNP1 pb a np VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNP2 np bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNP3 p ab np VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNP4 p b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRP p PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRPB pb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MDP pb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
* AND Q = ab.b : true rail q, false rail qb
MPQ1 q qb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPQ2 qb q PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNQ1 qb ab nq VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNQ2 nq b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNQ3 q a nq VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNQ4 q bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRQ q PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRQB qb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MDQ qb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
* AND R = pb.qb : true rail yb (XNOR), false rail y (XOR)
MPR1 yb y PC2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MPR2 y yb PC2 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MNR1 y pb nr VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNR2 nr qb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNR3 yb p nr VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MNR4 yb q VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRR yb PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRRB y PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MDR y PC4 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
