// rev_chain6: the six-buffer reversible chain of Ye & Roy (../shared/refs, sec.4, Figure 6(c)),
// six nsrb_buf on a six-phase power-clock PC1..PC6; stage i evaluates on phase i.
// Stage i's set-up gate takes the next stage's output (z/zb = y(i+1)); the last stage's comes
// from outside (z/zb ports). The paper's phases (sec.4): IS_i = Phi(i-2), ISbar_i = Phi(i+1),
// C_i = Phi(i+2), Cbar_i = Phi(i-1); nsrb_buf's pin PCn is phase n-1 after its own phase PC1
// (cells/nsrb_buf/nsrb_buf.cdl), so IS = PC5, ISbar = PC2, C = PC3, Cbar = PC6.
module rev_chain6 (a, ab, z, zb, y, yb, PC1, PC2, PC3, PC4, PC5, PC6);
  input a, ab, z, zb;
  output y, yb;
  input PC1, PC2, PC3, PC4, PC5, PC6;
  wire y1, y1b, y2, y2b, y3, y3b, y4, y4b, y5, y5b;

  //            input          next stage's output  output           own  ISbar C    IS   Cbar
  nsrb_buf u1 (.a(a),  .ab(ab),  .z(y2), .zb(y2b), .y(y1), .yb(y1b), .PC1(PC1), .PC2(PC2), .PC3(PC3), .PC5(PC5), .PC6(PC6));
  nsrb_buf u2 (.a(y1), .ab(y1b), .z(y3), .zb(y3b), .y(y2), .yb(y2b), .PC1(PC2), .PC2(PC3), .PC3(PC4), .PC5(PC6), .PC6(PC1));
  nsrb_buf u3 (.a(y2), .ab(y2b), .z(y4), .zb(y4b), .y(y3), .yb(y3b), .PC1(PC3), .PC2(PC4), .PC3(PC5), .PC5(PC1), .PC6(PC2));
  nsrb_buf u4 (.a(y3), .ab(y3b), .z(y5), .zb(y5b), .y(y4), .yb(y4b), .PC1(PC4), .PC2(PC5), .PC3(PC6), .PC5(PC2), .PC6(PC3));
  nsrb_buf u5 (.a(y4), .ab(y4b), .z(y),  .zb(yb),  .y(y5), .yb(y5b), .PC1(PC5), .PC2(PC6), .PC3(PC1), .PC5(PC3), .PC6(PC4));
  nsrb_buf u6 (.a(y5), .ab(y5b), .z(z),  .zb(zb),  .y(y),  .yb(yb),  .PC1(PC6), .PC2(PC1), .PC3(PC2), .PC5(PC4), .PC6(PC5));
endmodule
