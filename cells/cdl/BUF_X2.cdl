.SUBCKT BUF_X2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* input inverter
MN_I Z A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP_I Z A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* output inverter, two fingers a row
MN_O0 Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_O1 Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_O0 Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_O1 Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
