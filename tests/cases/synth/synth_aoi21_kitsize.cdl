* synth_aoi21_kitsize: Y = !(A1*A2 + B1), at the kit's sizes
.SUBCKT synth_aoi21_kitsize A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y B1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
