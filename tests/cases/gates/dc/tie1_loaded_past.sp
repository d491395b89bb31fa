* tie-loaded/past: tie-high at VDD unloaded, 6010 ohm to VDD: 0.0601 V below it at 10 uA (limit 5 % of 1.2 V)
.subckt tiehi Y VDD VSS
Rout VDD Y 6010
.ends
