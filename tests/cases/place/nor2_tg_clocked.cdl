* NOR2 whose output B passes a transmission gate to x and drives z through a clocked pull-down
.SUBCKT nor2_tg_clocked A C CK ckb x z VDD VSS
*.PININFO A:I C:I CK:I ckb:I x:O z:O VDD:B VSS:B
MN0 a0 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 z CK a0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 z B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN3 x CK B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP4 x ckb B VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP5 B C b2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP6 b2 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN7 B C VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN8 B A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
