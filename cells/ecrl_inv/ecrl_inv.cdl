* senrec ECRL inverter/buffer, dual rail, four-phase (Khandekar et al., III.A, "ECRL inverter":
* cross-coupled pmos loads from the power-clock, nmos pull-downs driven by in and inb).
* Choices where the text is silent:
* - Sized for sg13_lv at 1.2 V (all 0.60u, L 0.13u); pmos bulks on the NWell tie VDD (not on PC)
*   because the template shares wells along a row.
* - Constant-capacitance branch: a drain to the cell's own power-clock, MU1 (out to PC, gate inb)
*   and MU2 (outb to PC, gate in), each beside the pmos of its rail. While PC is low the inputs
*   rise: the rail that will go low is emptied to VSS by its pull-down, the rail that will go high
*   to PC (at 0 V) by its MU, so both rails start every evaluation at 0 V whatever they held.
*   Without it the high rail keeps the pmos threshold (about 0.3 V) through the low phase and the
*   next evaluation starts from it when the data repeats: the clock charge per cycle was 12.5 fC
*   with the data repeated against 20.0 fC changed (schematic, mos_tt, T = 10 ns); with it 19.7 fC
*   for every input history. In the evaluation and the hold MU conducts only from PC to the rail
*   that PC raises (no path to VSS); in the recovery its gate is low.
* - Measured with the cell it drives (spice/pairs/ecrl_inv.yaml, schematic, typ_1p20V_25C):
*   3.37 / 2.01 / 1.57 fJ per cycle for the pair at T = 10 ns / 100 ns / 1 us (the former form,
*   with a cross-coupled nmos pair instead of MU: 9.75 / 6.31 / 4.74 fJ); alone (10 fF per rail,
*   mos_tt) 1.51 fJ at 10 ns, 0.76 fJ at 1 us. The cross-coupled nmos pair (MN3, MN4) of the
*   2N-2N2P form is gone: with MU beside it the cell drew 2.11 fJ (alone) and 4.39 fJ (pair).
* - Device order below, mirrored about the pmos pair: the router's layout depends on it, and the
*   extracted balance on the layout (the input rails' wiring): this order measured 6.2 % / 6.4 %
*   (mos_tt / mos_ss) at 6 sites, the order MP1 MP2 MN1 MN2 MU1 MU2 12.5 %, others 7.5-13.5 %
*   (bound 10 %; with twin rails, 10-12 sites, 8.9-9.2 %).
* out = NOT in, outb = NOT inb (with inb = NOT in: out/outb is the dual-rail inverse of in/inb).
.SUBCKT ecrl_inv in inb out outb PC VDD VSS
*.PININFO in:I inb:I out:O outb:O PC:I VDD:B VSS:B
MU1 out inb PC VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN1 out in VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1 out outb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 outb out PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN2 outb inb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MU2 outb in PC VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
