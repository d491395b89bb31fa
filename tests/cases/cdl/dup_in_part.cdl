* bad: a duplicate inside a subckt the cell instantiates, not in the cell itself
.SUBCKT half A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MN1 Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
.SUBCKT c A Y VDD VSS
X1 A Y VDD VSS half
.ENDS
