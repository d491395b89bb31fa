* tie0-unloaded/past: tie-low output 0.0121 V above VSS unloaded (limit 1 % of 1.2 V)
.subckt tielo Y VDD VSS
E1 Y VSS VDD VSS {0.0121/1.2}
.ends
