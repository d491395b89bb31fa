* dc-current/past: a tie-high that leaks 1.01 nA from VDD to VSS (bound 1 nA)
.subckt tiehi Y VDD VSS
Rleak VDD VSS {1.2/1.01n}
Rout VDD Y 1k
.ends
