* ecrl_and2d: ECRL dual-rail AND2 / NAND2 (y = a.b, yb = NAND(a,b)), four-phase, one power-clock,
* with a drain to its own clock in place of ecrl_and2's resets. Not laid out (cells/outside.txt):
* the routing ladder finds no routing for it; ecrl_and2 stays the library's AND2 until it does.
* Source: Khandekar et al., III.A (ECRL: cross-coupled pmos loads from the
* power-clock, differential nmos pull-down networks as in cascode voltage
* switch logic); Ye & Roy sec.2/3 for the constant-capacitance condition.
* Aim: the charge PC and the input lines (the previous stage's clock) deliver
* per cycle is the same for every input history, and no output leaves its
* rail while a gate it drives evaluates or holds. Choices where the text is
* silent:
* - Pull-down network "fully connected" (the series node n1 is shared):
*   yb-[a]-n1-[b]-VSS, y-[ab]-n1, y-[bb]-VSS.
* - Constant-capacitance branch: a drain to the cell's own power-clock, the
*   pull-down network's dual with y and yb exchanged and PC for VSS:
*   y-[a]-u-[b]-PC, yb-[ab]-u, yb-[bb]-PC (MU1..MU4). It conducts only from PC
*   to the rail that PC raises (the two networks are complementary for valid
*   inputs), so it adds no path to VSS. Its two jobs, each measured:
*   1. While PC is low the inputs rise and both rails are emptied, the one
*      that will go low to VSS by the pull-down, the other to PC (at 0 V) by
*      the drain, so every evaluation starts from 0 V. Without it the high
*      rail keeps the pmos threshold through the low phase and the charge
*      depends on whether the output repeats: ecrl_and2 without its output
*      resets spreads 33 % between input combinations at mos_ss (schematic,
*      T = 10 ns; bound 10 %).
*   2. The rising output carries exactly one inner node for every input: n1
*      for a=1, b=0, u for 00, 01 and 11; and each input rail's two gates
*      have one channel that rises with the output, whatever the data.
*   Schematic balance (spice/benches/ecrl_and2d.yaml, T = 10 ns): 4.97 %
*   mos_tt, 5.20 % mos_ss (the worst phase is the inputs': b's gates sit on
*   inner nodes, bb's on the outputs). Deleting any one of MU1..MU4 breaks it
*   (30 % to 56 %) and keeps the function.
* - No reset. ecrl_and2 (the 16-device form) resets every node through two nmos
*   gated by PC3 and PC2 in series, the outputs to this cell's clock. That
*   reset lifts the LOW output to about 0.37 V while this cell's clock ramps
*   down and the gate it drives holds; the driven gate's pull-down then
*   conducts from its clock to VSS for a fixed part of the ramp, so the loss
*   grew with T. With the cell it drives (spice/pairs, schematic,
*   typ_1p20V_25C): 23.9 / 20.7 / 55.0 fJ per pair-cycle at T = 10 ns /
*   100 ns / 1 us for ecrl_and2; 4.24 / 2.77 / 2.45 fJ for this one. No
*   reset window exists inside the clock's low quarter (two four-phase ramps
*   above threshold overlap for 1.33 T), so the drain does the reset's work on
*   the inputs' ramp instead.
* - Pins: one power-clock, PC (ecrl_and2's PC2 and PC3 only time its reset).
* - Layout: each input rail gates one device of each network, and no two
*   devices of the same gate share a diffusion node, so the nmos row needs
*   four gate jumps besides the two outputs, n1 and u. The routing ladder
*   proves the plain, plain+1 and jumpers rungs unroutable at 11 sites and
*   runs out of budget on every knots placement (the whole ladder: 47 CPU
*   minutes; widened to 14-20 sites, and with six times the knots budget,
*   no better). A form with the networks not fully connected (y-[ab]-VSS,
*   yb-[ab]-PC) routes at 17 sites with six times the knots budget, but its
*   b wire spans the cell (3.0 fF against 1.3 fF on a, ab, bb): extracted
*   balance 30 % (bound 10 %).
* - Sizes for sg13_lv at 1.2 V and 10 fF per rail: all 0.60u (RC << T).
.SUBCKT ecrl_and2d a ab b bb y yb PC VDD VSS
*.PININFO a:I ab:I b:I bb:I y:O yb:O PC:I VDD:B VSS:B
MP1 y yb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 yb a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 y ab n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 y bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MU1 y a u VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MU2 u b PC VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MU3 yb ab u VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MU4 yb bb PC VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
