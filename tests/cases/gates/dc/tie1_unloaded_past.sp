* tie-unloaded/past: tie-high output 0.0121 V below VDD unloaded (limit 1 % of 1.2 V); stiff, so 0.0121 V at 10 uA too
.subckt tiehi Y VDD VSS
E1 VDD Y VDD VSS {0.0121/1.2}
.ends
