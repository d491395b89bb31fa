* senrec fill cell, 4 site(s) (template cell): rails, taps and wells only.
.SUBCKT fill4 VDD VSS
.ENDS
