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
* - Reset: MRY, MRYB, MRN, MRX, one identical nmos per node, gate PC3, clear
*   both outputs AND both inner nodes to VSS while PC3 (phase +2) is high,
*   i.e. before and during the inputs' ramp. Without MRN/MRX the inner node
*   that rode up with the output (about 0.8 V) floats once the inputs fall
*   and couples into the next cycle's input gates (0.24 fC of 2.4 fC on b:
*   with the former second PC3 reset on yb alone (MND), the 30 % spread of
*   the former 9-device cell). The reset overlaps PC1's ramps (PC3 falls
*   while PC1 rises); with one identical reset per node and one inner node
*   on the rising output every cycle, that loss is the same for every input.
* - Left as it is: yb and x carry three source/drains, y and n1 four (MN4
*   and MN2 have no partner). An always-off nmos yb-x would equalise them
*   (schematic balance 0.23 % instead of 2.4 %), but its gate must sit at
*   VSS, which needs a tie structure (two more devices); that cell and the
*   12-device one at its minimal 12 sites do not route (docs/circuits.md).
* - Schematic balance (spice/benches/ecrl_and2.yaml, T = 10 ns): 2.37 %
*   mos_tt, 3.26 % mos_ss; the same over all 16 input transitions.
* - Sizes for sg13_lv at 1.2 V and 10 fF per rail: all 0.60u (RC << T).
.SUBCKT ecrl_and2 a ab b bb y yb PC1 PC3 VDD VSS
*.PININFO a:I ab:I b:I bb:I y:O yb:O PC1:I PC3:I VDD:B VSS:B
MP1 y yb PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC1 VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 yb a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 y ab n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 y bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX1 yb ab x VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MX2 y a x VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRY y PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRYB yb PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRN n1 PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MRX x PC3 VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
