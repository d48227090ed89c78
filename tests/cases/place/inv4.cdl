* four-finger inverter, as planned for aglay_inv_4
.SUBCKT inv4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
