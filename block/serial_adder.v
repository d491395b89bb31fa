// serial_adder: the mod-2 serial adder of Ye & Roy (../shared/refs, sec.3, Figure 5 and its text),
// s(n) = a(n) xor s(n-1), on a four-phase power-clock PC1..PC4 (dual-rail throughout).
// Three dual-rail AND2/NAND2 (ecrl_and2: y = a.b, yb = NAND(a,b)) form the XOR, two ECRL buffers
// (ecrl_inv: out = NOT in, outb = NOT inb) fit it to the four phases and close the loop.
// ecrl_and2's PC1 is its own phase, PC2 the next, PC3 the one after (docs/circuits.md, Pin roles).
// The input a/ab is valid in phase 4 (as a phase-4 gate's output), s/sb is the phase-4 output.
module serial_adder (a, ab, s, sb, PC1, PC2, PC3, PC4);
  input a, ab;
  output s, sb;
  input PC1, PC2, PC3, PC4;
  wire p, pb, q, qb, x, xb, r, rb;

  // phase 1: p = a & ~s(n-1), q = ~a & s(n-1)
  ecrl_and2 u_p (.a(a), .ab(ab), .b(sb), .bb(s), .y(p), .yb(pb), .PC1(PC1), .PC2(PC2), .PC3(PC3));
  ecrl_and2 u_q (.a(ab), .ab(a), .b(s), .bb(sb), .y(q), .yb(qb), .PC1(PC1), .PC2(PC2), .PC3(PC3));
  // phase 2: x = ~p & ~q (a xnor s), xb = p | q (a xor s)
  ecrl_and2 u_x (.a(pb), .ab(p), .b(qb), .bb(q), .y(x), .yb(xb), .PC1(PC2), .PC2(PC3), .PC3(PC4));
  // phases 3 and 4: r = a xor s, then s(n) = r, fed back to phase 1 of the next cycle
  ecrl_inv u_r (.in(x), .inb(xb), .out(r), .outb(rb), .PC(PC3));
  ecrl_inv u_s (.in(rb), .inb(r), .out(s), .outb(sb), .PC(PC4));
endmodule
