.SUBCKT twice_port A Y A VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
