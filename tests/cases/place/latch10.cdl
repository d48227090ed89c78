* clocked-inverter latch, transparent while CK is high, ten devices
.SUBCKT latch10 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
MN0 ckb CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 ckb CK VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN1 a1 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 n1 CK a1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 b1 D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP2 n1 ckb b1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN3 Q n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 Q n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN4 a2 Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5 n1 ckb a2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 b2 Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP5 n1 CK b2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS
