* synth_inv_fold: Y = !A, its 1.12 um PMOS as wide as the P band, so it stays one finger
.SUBCKT synth_inv_fold A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
