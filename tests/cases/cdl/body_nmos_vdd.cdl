* NMOS body on VDD
.SUBCKT body_nmos_vdd A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MN1 Y A VSS VDD sg13_lv_nmos w=0.74u l=0.13u
.ENDS
