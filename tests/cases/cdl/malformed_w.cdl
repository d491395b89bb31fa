* bad: malformed width on a continuation line
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos
+ W=0.6q L=0.13u
.ENDS
