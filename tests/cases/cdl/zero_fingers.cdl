.SUBCKT zero_fingers A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=0
.ENDS
