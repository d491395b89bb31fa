* tie0-unloaded/inside: tie-low output 0.0119 V above VSS unloaded (limit 1 % of 1.2 V)
.subckt tielo Y VDD VSS
E1 Y VSS VDD VSS {0.0119/1.2}
.ends
