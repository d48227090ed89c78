* synth_inv_small: Y = !A, a single-finger inverter narrower than aglay_inv_1
.SUBCKT synth_inv_small A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ENDS
