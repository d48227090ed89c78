.SUBCKT case_internal A Y VDD VSS
MN1 q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP1 q A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MN2 Y Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
