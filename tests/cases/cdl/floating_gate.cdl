* n1 reaches the gates of the second input and nothing drives it
.SUBCKT floating_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP2 Y n1 VDD VDD sg13_lv_pmos w=1.09u l=0.13u
.ENDS
