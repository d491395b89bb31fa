* good: an inverter written with continuation lines, comments and mixed case
.subckt c A Y VDD VSS
* the pull-down
MN1 Y A VSS VSS sg13_lv_nmos
+ W = 0.6u L=130n ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=600n l=0.13u $ trailing comment
.ends
