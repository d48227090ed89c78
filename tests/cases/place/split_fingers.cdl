* N stack of A, two-finger B and C parallel to D; the fingers of MB must enclose MC and MD to avoid a break
.SUBCKT split_fingers A B C D Z VDD VSS
*.PININFO A:I B:I C:I D:I Z:O VDD:B VSS:B
MA x A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB x B y VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MC y C Z VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MD Z D y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPA Z A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB Z B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC Z C VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPD Z D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
