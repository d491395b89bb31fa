// a cell that no library has
module unknown_cell (a, b, y, PC1);
  input a, b, PC1;
  output y;
  nokit_nand2 u1 (.A(a), .B(b), .Y(y));
endmodule
