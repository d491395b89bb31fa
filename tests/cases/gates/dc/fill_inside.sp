* dc-fill/inside: a fill that leaks 0.99 pA (bound 1 pA)
.subckt fill1 VDD VSS
Rleak VDD VSS {1.2/0.99p}
.ends
