* ecrl_and2: ECRL dual-rail AND2 / NAND2 (y = a.b, yb = NAND(a,b)), four-phase.
* Source: Khandekar et al., III.A (ECRL: cross-coupled pmos loads from the
* power-clock, differential nmos pull-down networks as in cascode voltage
* switch logic); Ye & Roy sec.2/3 for the constant-capacitance condition.
* Aim: the charge PC1, PC3 and the input lines (the previous stage's clock)
* deliver per cycle is the same for every input history. Choices where the
* text is silent:
* - Pull-down networks "fully connected" (the series node n1 is shared):
*   yb-[a]-n1-[b]-VSS and y-[ab]-n1, y-[bb]-VSS, so n1 always hangs on one
*   output. With a=1, b=0 it hangs on the RISING output yb, on no rising
*   output otherwise: alone, that moves PC1's charge by 1.8 fC (7 %).
* - Constant-capacitance (dummy) branch: node x, fully connected the other
*   way round, yb-[ab]-x (MX1) and y-[a]-x (MX2): x hangs on yb when a=0
*   and on y when a=1. The rising output then carries exactly one inner node
*   for every input (n1 for a=1,b=0; x for 00, 01 and 11), and each input
*   rail drives the same gates: a: MN1 (yb/n1) and MX2 (y/x); ab: MN3 (y/n1)
*   and MX1 (yb/x); b and bb: one gate each, MN2 (n1/VSS), MN4 (y/VSS).
* - Reset, crowbar-free: every node (y, yb, n1, x) has two identical nmos in
*   series, gate PC3 then gate PC2, to PC1 for the outputs and to VSS for the
*   inner nodes. Both conduct only while PC2 and PC3 are both up, from PC1's
*   ramp down to the inputs' ramp (3T..5T): the outputs follow PC1 down to
*   0 (no |Vtp| residue, no path to VSS while PC1 is up, the inputs are low)
*   and the inner nodes are at VSS when the inputs ramp. Without the inner
*   resets the inner node that rode up with the output (about 0.8 V) floats
*   once the inputs fall and couples into the next cycle's input gates
*   (0.24 fC of 2.4 fC on b: with a second reset on yb alone, the 30 % of
*   the former 9-device cell). A reset gated by PC3 alone (the former cell,
*   and this cell's first form) conducts against PC1's ramps: PC3 falls while
*   PC1 rises with the pull-down on, and rises while PC1 falls with the high
*   rail's pmos on; its energy grew with the ramp time (17 fJ at 10 ns,
*   1.1 pJ at 1 us), which the E(T) = a/T + b fit rejects.
* - Left as it is: yb and x carry one source/drain fewer than y and n1 (MN4
*   and MN2 have no partner). An always-off nmos yb-x would equalise them,
*   but its gate must sit at VSS, which needs a tie structure (two more
*   devices); with it the 15-device form with PC3-only resets was proved
*   unroutable (docs/circuits.md).
* - Pins: PC2 (phase +1) joins PC1 and PC3; it only times the reset.
* - Schematic balance (spice/benches/ecrl_and2.yaml, T = 10 ns): 2.83 %
*   mos_tt, 2.89 % mos_ss (3.25 % / 3.39 % over all 16 input transitions).
* - Device order below: the router's layout depends on it (and on the
*   width); this order gave the best balanced layout (ecrl_and2.yaml).
* - Sizes for sg13_lv at 1.2 V and 10 fF per rail: all 0.60u (RC << T).
.SUBCKT ecrl_and2 a ab b bb y yb PC1 PC2 PC3 VDD VSS
*.PININFO a:I ab:I b:I bb:I y:O yb:O PC1:I PC2:I PC3:I VDD:B VSS:B
MRYB yb PC3 myb VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 y bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1 y yb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MRY2 my PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 y ab n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX1 yb ab x VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN1 yb a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX2 mx PC2 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRYB2 myb PC2 PC1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX2 y a x VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN n1 PC3 mn VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRY y PC3 my VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN2 mn PC2 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX x PC3 mx VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
