.SUBCKT pininfo_not_port A Y VDD VSS
*.PININFO A:I Y:O B:I
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
