* bad: three nets on a MOS line
.SUBCKT c A Y VDD VSS
MN1 Y A VSS sg13_lv_nmos W=0.6u L=0.13u
.ENDS
