* dc-fill/past: a fill that leaks 1.01 pA (bound 1 pA)
.subckt fill1 VDD VSS
Rleak VDD VSS {1.2/1.01p}
.ends
