* PMOS body on the input
.SUBCKT body_pmos_signal A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD A sg13_lv_pmos w=1.09u l=0.13u
.ENDS
