* dc-current/inside: a tie-high that leaks 0.99 nA from VDD to VSS (bound 1 nA)
.subckt tiehi Y VDD VSS
Rleak VDD VSS {1.2/0.99n}
Rout VDD Y 1k
.ends
