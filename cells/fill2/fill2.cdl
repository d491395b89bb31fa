* senrec fill cell, 2 site(s) (template cell): rails, taps and wells only.
.SUBCKT fill2 VDD VSS
.ENDS
