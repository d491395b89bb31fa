* tie-loaded/inside: tie-high at VDD unloaded, 5990 ohm to VDD: 0.0599 V below it at 10 uA (limit 5 % of 1.2 V)
.subckt tiehi Y VDD VSS
Rout VDD Y 5990
.ends
