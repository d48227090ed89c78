* a transmission gate from x to Y beside a clocked pull-down of C whose pull-up is not clocked
.SUBCKT tg_clocked x Y A C CK ckb VDD VSS
*.PININFO x:I Y:O A:I C:O CK:I ckb:I VDD:B VSS:B
MN0 x CK Y VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 x ckb Y VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 a1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 C CK a1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP4 C A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
