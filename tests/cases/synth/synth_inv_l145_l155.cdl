* synth_inv_l145_l155: Y = !A, an NMOS gate of 0.155 um and a PMOS gate of 0.145 um in one slot, both odd grid steps
.SUBCKT synth_inv_l145_l155 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.155u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.145u ng=1 m=1
.ENDS
