.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
