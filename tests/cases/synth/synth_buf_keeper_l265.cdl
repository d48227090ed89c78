* synth_buf_keeper_l265: Y = A, with a 0.30 um keeper 0.265 um long on the inner node beside its 1.12 um pull-up
.SUBCKT synth_buf_keeper_l265 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MK n1 Y VDD VDD sg13_lv_pmos w=0.30u l=0.265u ng=1 m=1
MN2 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
