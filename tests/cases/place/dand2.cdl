* footed domino AND2: precharge, internal precharger on stack, keeper driven by Y, output inverter
.SUBCKT dand2 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
MPC dyn CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MPS stack CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MK dyn Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MA dyn A stack VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB stack B n_foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MF n_foot CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNI Y dyn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI Y dyn VDD VDD sg13_lv_pmos w=1.09u l=0.13u ng=1 m=1
.ENDS
