* tie0-loaded/inside: tie-low at VSS unloaded, 5990 ohm to VSS: 0.0599 V above it sinking 10 uA (limit 5 % of 1.2 V)
.subckt tielo Y VDD VSS
Rout Y VSS 5990
.ends
