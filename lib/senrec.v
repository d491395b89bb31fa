// senrec: behavioural Verilog models of the dual-rail energy-recovery cells.
//
// Conventions (the gate-level view of an adiabatic cell):
//  - A power-clock port (PC, PC1..PC6) is 1 while that power-clock is in its
//    HOLD phase and 0 otherwise (wait, evaluate and recover).
//  - A dual-rail input x/xb is valid while (x, xb) = (1, 0) or (0, 1); (0, 0)
//    is "no data" (the line is ramping or idle); (1, 1) is illegal and makes
//    the captured value X. Each cell captures its inputs while they are valid
//    and forgets them at the end of its own hold phase.
//  - Outputs are valid (0/1) only while the cell's power-clock is in its hold
//    phase and X otherwise, so a gate-level simulation shows when a value may
//    be sampled. Exceptions: lpal_inv with mode = 0 keeps its outputs, and the
//    converter conv_dr2c has a static CMOS output.
//  - specify blocks name the timing paths (power-clock and inputs to outputs)
//    for annotation from the Liberty/SDF data; the delays here are zero.
`timescale 1ps/1ps

// dual-rail capture helper: the last valid value, X after the end of clr's hold
module senrec_drcap (t, f, clr, v);
  input t, f, clr;
  output v;
  reg v;
  initial v = 1'bx;
  always @(t or f) begin
    if (t === 1'b1 && f === 1'b0) v = 1'b1;
    else if (t === 1'b0 && f === 1'b1) v = 1'b0;
    else if (t === 1'b1 && f === 1'b1) v = 1'bx;
  end
  always @(negedge clr) v = 1'bx;
endmodule

// ECRL inverter: out = NOT in
module ecrl_inv (in, inb, out, outb, PC);
  input in, inb, PC;
  output out, outb;
  wire iv;
  reg q;
  senrec_drcap c0 (in, inb, PC, iv);
  always @(posedge PC) q <= ~iv;
  assign out  = (PC === 1'b1) ? q : 1'bx;
  assign outb = (PC === 1'b1) ? ~q : 1'bx;
  specify
    (PC => out) = 0; (PC => outb) = 0;
    (in => out) = 0; (in => outb) = 0; (inb => out) = 0; (inb => outb) = 0;
  endspecify
endmodule

// ECRL AND2 / NAND2: y = a & b, yb = ~(a & b); PC2 and PC3 only time its reset (no logic)
module ecrl_and2 (a, ab, b, bb, y, yb, PC1, PC2, PC3);
  input a, ab, b, bb, PC1, PC2, PC3;
  output y, yb;
  wire av, bv;
  reg q;
  senrec_drcap ca (a, ab, PC1, av);
  senrec_drcap cb (b, bb, PC1, bv);
  always @(posedge PC1) q <= av & bv;
  assign y  = (PC1 === 1'b1) ? q : 1'bx;
  assign yb = (PC1 === 1'b1) ? ~q : 1'bx;
  specify
    (PC1 => y) = 0; (PC1 => yb) = 0;
    (a => y) = 0; (ab => y) = 0; (b => y) = 0; (bb => y) = 0;
    (a => yb) = 0; (ab => yb) = 0; (b => yb) = 0; (bb => yb) = 0;
  endspecify
endmodule

// ECRL AND2 / NAND2 with a drain to its own clock (no reset): the logic of ecrl_and2, whose
// PC2 and PC3 only time its reset, on one power-clock
module ecrl_and2d (a, ab, b, bb, y, yb, PC);
  input a, ab, b, bb, PC;
  output y, yb;
  ecrl_and2 g (.a(a), .ab(ab), .b(b), .bb(bb), .y(y), .yb(yb), .PC1(PC), .PC2(1'b0), .PC3(1'b0));
  specify
    (PC => y) = 0; (PC => yb) = 0;
    (a => y) = 0; (ab => y) = 0; (b => y) = 0; (bb => y) = 0;
    (a => yb) = 0; (ab => yb) = 0; (b => yb) = 0; (bb => yb) = 0;
  endspecify
endmodule

// XOR2 from three AND2s: stage 1 on PC1 (P = a & ~b, Q = ~a & b),
// stage 2 on PC2 (R = ~P & ~Q); y = ~R = a ^ b, valid in PC2's hold.
module ecrl_xor2 (a, ab, b, bb, y, yb, PC1, PC2, PC3, PC4);
  input a, ab, b, bb, PC1, PC2, PC3, PC4;
  output y, yb;
  wire av, bv;
  reg p, q, r;
  senrec_drcap ca (a, ab, PC1, av);
  senrec_drcap cb (b, bb, PC1, bv);
  always @(posedge PC1) begin p <= av & ~bv; q <= ~av & bv; end
  always @(posedge PC2) r <= ~p & ~q;
  assign y  = (PC2 === 1'b1) ? ~r : 1'bx;
  assign yb = (PC2 === 1'b1) ? r : 1'bx;
  specify
    (PC2 => y) = 0; (PC2 => yb) = 0; (PC1 => y) = 0; (PC1 => yb) = 0;
    (a => y) = 0; (ab => y) = 0; (b => y) = 0; (bb => y) = 0;
    (a => yb) = 0; (ab => yb) = 0; (b => yb) = 0; (bb => yb) = 0;
  endspecify
endmodule

// self-controlled partially reversible buffer (four-phase): y = a
module scrb_buf (a, ab, y, yb, PC1, PC2, PC3, PC4);
  input a, ab, PC1, PC2, PC3, PC4;
  output y, yb;
  wire av;
  reg q;
  senrec_drcap ca (a, ab, PC1, av);
  always @(posedge PC1) q <= av;
  assign y  = (PC1 === 1'b1) ? q : 1'bx;
  assign yb = (PC1 === 1'b1) ? ~q : 1'bx;
  specify
    (PC1 => y) = 0; (PC1 => yb) = 0;
    (a => y) = 0; (ab => y) = 0; (a => yb) = 0; (ab => yb) = 0;
  endspecify
endmodule

// the same with a transmission-gate isolation, six-phase: y = a
module scrb_tg6 (a, ab, y, yb, PC1, PC2, PC3, PC4, PC5, PC6);
  input a, ab, PC1, PC2, PC3, PC4, PC5, PC6;
  output y, yb;
  wire av;
  reg q;
  senrec_drcap ca (a, ab, PC1, av);
  always @(posedge PC1) q <= av;
  assign y  = (PC1 === 1'b1) ? q : 1'bx;
  assign yb = (PC1 === 1'b1) ? ~q : 1'bx;
  specify
    (PC1 => y) = 0; (PC1 => yb) = 0;
    (a => y) = 0; (ab => y) = 0; (a => yb) = 0; (ab => yb) = 0;
  endspecify
endmodule

// next-stage-controlled reversible buffer, six-phase: y = a; z/zb (the next
// stage's output) only sets up the discharge path and has no logic effect.
module nsrb_buf (a, ab, z, zb, y, yb, PC1, PC2, PC3, PC5, PC6);
  input a, ab, z, zb, PC1, PC2, PC3, PC5, PC6;
  output y, yb;
  wire av;
  reg q;
  senrec_drcap ca (a, ab, PC1, av);
  always @(posedge PC1) q <= av;
  assign y  = (PC1 === 1'b1) ? q : 1'bx;
  assign yb = (PC1 === 1'b1) ? ~q : 1'bx;
  specify
    (PC1 => y) = 0; (PC1 => yb) = 0;
    (a => y) = 0; (ab => y) = 0; (a => yb) = 0; (ab => yb) = 0;
  endspecify
endmodule

// CAL inverter: out = NOT in; the input is only taken while CX (PC4) holds.
module cal_inv (in, inb, out, outb, PC1, PC3, PC4);
  input in, inb, PC1, PC3, PC4;
  output out, outb;
  wire iv;
  reg q;
  senrec_drcap c0 (in & PC4, inb & PC4, PC1, iv);
  always @(posedge PC1) q <= ~iv;
  assign out  = (PC1 === 1'b1) ? q : 1'bx;
  assign outb = (PC1 === 1'b1) ? ~q : 1'bx;
  specify
    (PC1 => out) = 0; (PC1 => outb) = 0; (PC4 => out) = 0; (PC4 => outb) = 0;
    (in => out) = 0; (in => outb) = 0; (inb => out) = 0; (inb => outb) = 0;
  endspecify
endmodule

// LPAL inverter with mode select: mode = 1: out = NOT in in PC's hold;
// mode = 0 (cell cut from the power-clock): outputs keep their last value.
module lpal_inv (in, inb, out, outb, mode, modeb, PC);
  input in, inb, mode, modeb, PC;
  output out, outb;
  wire iv;
  reg q;
  initial q = 1'bx;
  senrec_drcap c0 (in, inb, PC, iv);
  always @(posedge PC) if (mode === 1'b1 && modeb === 1'b0) q <= ~iv; else if (mode !== 1'b0 || modeb !== 1'b1) q <= 1'bx;
  always @(negedge PC) if (mode === 1'b1 && modeb === 1'b0) q <= 1'bx; else if (mode !== 1'b0 || modeb !== 1'b1) q <= 1'bx;
  assign out = q;
  assign outb = ~q;
  specify
    (PC => out) = 0; (PC => outb) = 0; (mode => out) = 0; (mode => outb) = 0;
    (in => out) = 0; (in => outb) = 0; (inb => out) = 0; (inb => outb) = 0;
  endspecify
endmodule

// power-up PUF bit: y = BIAS (the die's bit, a parameter) in PC1's hold
module puf_bit (y, yb, PC1, PC3);
  parameter BIAS = 1'b0;
  input PC1, PC3;
  output y, yb;
  assign y  = (PC1 === 1'b1) ? BIAS : 1'bx;
  assign yb = (PC1 === 1'b1) ? ~BIAS : 1'bx;
  specify
    (PC1 => y) = 0; (PC1 => yb) = 0;
  endspecify
endmodule

// metastability random bit: a fresh random bit in every hold phase of PC1
module trng_bit (y, yb, PC1, PC3);
  input PC1, PC3;
  output y, yb;
  reg q;
  always @(posedge PC1) q <= $random;
  assign y  = (PC1 === 1'b1) ? q : 1'bx;
  assign yb = (PC1 === 1'b1) ? ~q : 1'bx;
  specify
    (PC1 => y) = 0; (PC1 => yb) = 0;
  endspecify
endmodule

// power-clock tamper sensor: mon is the monitored phase-1 line, 1 in its hold
// when its level is above the trip point; flag = 1 in PC3's hold when mon
// fell short while the reference PC1 held (decided in PC2's ramp, read a
// phase later).
module tamper_pc (mon, flag, flagb, PC1, PC2, PC3);
  input mon, PC1, PC2, PC3;
  output flag, flagb;
  reg ok, q;
  initial ok = 1'bx;
  always @(posedge PC1) ok = mon;
  always @(posedge mon) if (PC1 === 1'b1) ok = 1'b1;
  always @(posedge PC3) q <= ~ok;
  always @(negedge PC3) ok = 1'bx;
  assign flag  = (PC3 === 1'b1) ? q : 1'bx;
  assign flagb = (PC3 === 1'b1) ? ~q : 1'bx;
  specify
    (PC3 => flag) = 0; (PC3 => flagb) = 0; (mon => flag) = 0; (mon => flagb) = 0;
    (PC1 => flag) = 0; (PC1 => flagb) = 0;
  endspecify
endmodule

// CMOS-to-dual-rail converter: y = d (d stable while PC1 evaluates)
module conv_c2dr (d, y, yb, PC1, PC3);
  input d, PC1, PC3;
  output y, yb;
  reg q;
  always @(posedge PC1) q <= d;
  assign y  = (PC1 === 1'b1) ? q : 1'bx;
  assign yb = (PC1 === 1'b1) ? ~q : 1'bx;
  specify
    (PC1 => y) = 0; (PC1 => yb) = 0; (d => y) = 0; (d => yb) = 0;
  endspecify
endmodule

// dual-rail-to-CMOS converter: q = the last valid dual-rail value (static)
module conv_dr2c (a, ab, q);
  input a, ab;
  output q;
  reg s;
  initial s = 1'bx;
  always @(a or ab) begin
    if (a === 1'b1 && ab === 1'b0) s = 1'b1;
    else if (a === 1'b0 && ab === 1'b1) s = 1'b0;
    else if (a === 1'b1 && ab === 1'b1) s = 1'bx;
  end
  assign q = s;
  specify
    (a => q) = 0; (ab => q) = 0;
  endspecify
endmodule

// ---- static CMOS cells of the row (inverter, buffer, ties, decap, fills) ----
// `buf` is a Verilog keyword, so that module is named by the escaped identifier \buf .
module inv (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = 0;
  endspecify
endmodule

module \buf  (A, Y);
  input A;
  output Y;
  assign Y = A;
  specify
    (A => Y) = 0;
  endspecify
endmodule

module tiehi (HI);
  output HI;
  assign HI = 1'b1;
endmodule

module tielo (LO);
  output LO;
  assign LO = 1'b0;
endmodule

// no logic: supply decoupling and row fill
module decap ();
endmodule
module fill1 ();
endmodule
module fill2 ();
endmodule
module fill4 ();
endmodule
