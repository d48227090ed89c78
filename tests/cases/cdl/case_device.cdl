.SUBCKT case_device A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
mn1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
