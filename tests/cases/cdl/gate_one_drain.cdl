* n1 is driven by one drain only and reaches two gates
.SUBCKT gate_one_drain A Y VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y n1 VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP1 n1 A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
.ENDS
