* every body on its rail, a stacked pair and an inverter
.SUBCKT body_rails A B Y Z VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MN3 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Z Y VDD VDD sg13_lv_pmos w=1.09u l=0.13u
.ENDS
