* tie0-loaded/past: tie-low at VSS unloaded, 6010 ohm to VSS: 0.0601 V above it sinking 10 uA (limit 5 % of 1.2 V)
.subckt tielo Y VDD VSS
Rout Y VSS 6010
.ends
