.SUBCKT TH22N_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* pull Z low when A and B are high
MN_SA Z A sa VSS sg13_lv_nmos w=0.74u l=0.13u
MN_SB sa B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* pull Z high when A and B are low
MP_RA Z A ra VDD sg13_lv_pmos w=1.19u l=0.13u
MP_RB ra B VDD VDD sg13_lv_pmos w=1.19u l=0.13u
* keep Z low while FB is high and A or B is high
MN_KF Z FB k1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN_KA k1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_KB k1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* keep Z high while FB is low and A or B is low
MP_KF Z FB k0 VDD sg13_lv_pmos w=1.19u l=0.13u
MP_KA k0 A VDD VDD sg13_lv_pmos w=1.19u l=0.13u
MP_KB k0 B VDD VDD sg13_lv_pmos w=1.19u l=0.13u
* feedback inverter
MN_F FB Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_F FB Z VDD VDD sg13_lv_pmos w=1.19u l=0.13u
* output inverter
MN_O Y FB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_O Y FB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
.ENDS
