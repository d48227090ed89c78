* NOR2 of x and C whose output Y passes a transmission gate to z, and z pulls C up
.SUBCKT nor2_tg_pullup x C S sb Y z VDD VSS
*.PININFO x:I C:B S:I sb:I Y:O z:B VDD:B VSS:B
MN0 z S Y VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 z sb Y VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP2 C z VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP3 Y x b2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP4 b2 C VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN5 Y x VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN6 Y C VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
