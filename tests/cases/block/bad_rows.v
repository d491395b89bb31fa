// a good netlist on a floorplan line with zero rows (designs.txt)
module bad_rows (in, inb, out, outb, PC1);
  input in, inb, PC1;
  output out, outb;
  ecrl_inv u1 (.in(in), .inb(inb), .out(out), .outb(outb), .PC(PC1));
endmodule
