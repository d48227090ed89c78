* B reaches a single gate and no source or drain
.SUBCKT port_gate_only A B Y VDD VSS
MN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
.ENDS
