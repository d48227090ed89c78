* clocked-inverter latch with an enable NAND and folded output stages, twenty devices
.SUBCKT latch20 D CK EN Q Y VDD VSS
*.PININFO D:I CK:I EN:I Q:O Y:O VDD:B VSS:B
MN0 ckb CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 ckb CK VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN1 a1 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 n1 CK a1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 b1 D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP2 n1 ckb b1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN3 qi n1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP3 qi n1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN4 a2 qi VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5 n1 ckb a2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 b2 qi VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP5 n1 CK b2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN6 Q qi VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP6 Q qi VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MN7 yi Q m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN8 m EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP7 yi Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP8 yi EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN9 Y yi VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP9 Y yi VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
