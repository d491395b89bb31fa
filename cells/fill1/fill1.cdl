* senrec fill cell, 1 site(s) (template cell): rails, taps and wells only.
.SUBCKT fill1 VDD VSS
.ENDS
