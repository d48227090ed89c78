.SUBCKT case_net A Y VDD VSS
MN1 y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MN2 Y y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
