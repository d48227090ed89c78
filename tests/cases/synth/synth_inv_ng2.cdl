* synth_inv_ng2: Y = !A, one device of two fingers in each band
.SUBCKT synth_inv_ng2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=2.18u l=0.13u ng=2 m=1
.ENDS
