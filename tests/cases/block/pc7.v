// seven power-clock phases: the template has six strap tracks
module pc7 (in, inb, out, outb, PC1, PC2, PC3, PC4, PC5, PC6, PC7);
  input in, inb, PC1, PC2, PC3, PC4, PC5, PC6, PC7;
  output out, outb;
  ecrl_inv u1 (.in(in), .inb(inb), .out(out), .outb(outb), .PC(PC7));
endmodule
