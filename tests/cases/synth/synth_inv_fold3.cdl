* synth_inv_fold3: Y = !A, a 2.24 um PMOS folded into two fingers of 1.12 um
.SUBCKT synth_inv_fold3 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
.ENDS
