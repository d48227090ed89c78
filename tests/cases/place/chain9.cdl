* nine inverters in a chain
.SUBCKT chain9 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 s1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN1 s2 s1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 s2 s1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 s3 s2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 s3 s2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN3 s4 s3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP3 s4 s3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN4 s5 s4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP4 s5 s4 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN5 s6 s5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP5 s6 s5 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN6 s7 s6 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP6 s7 s6 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN7 s8 s7 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP7 s8 s7 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN8 Y s8 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP8 Y s8 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
