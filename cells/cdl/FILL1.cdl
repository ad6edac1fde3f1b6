.SUBCKT FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
