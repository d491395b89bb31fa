* bad: unknown device model
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS nch W=0.6u L=0.13u
.ENDS
