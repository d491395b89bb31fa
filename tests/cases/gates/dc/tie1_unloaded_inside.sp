* tie-unloaded/inside: tie-high output 0.0119 V below VDD unloaded (limit 1 % of 1.2 V)
.subckt tiehi Y VDD VSS
E1 VDD Y VDD VSS {0.0119/1.2}
.ends
