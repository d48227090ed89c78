* synth_xor2_kitsize: Y = A^B, a NOR2 of A and B feeding an AOI21, at the kit's sizes
.SUBCKT synth_xor2_kitsize A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN2 n1 B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP1 p1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP2 n1 B p1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN3 Y A n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 Y n1 p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
