* synth_nand2_steps: Y = !(A*B), devices of 1.125 and 1.13 um, each folded in two, so fingers of 0.56 and 0.565 um meet
.SUBCKT synth_nand2_steps A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 m=1
MN2 n1 B VSS VSS sg13_lv_nmos w=1.13u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MP2 Y B VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
.ENDS
