* two-input transmission-gate mux, Y = S ? A1 : A0, with its own select inverter
.SUBCKT tgmux2 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 Y S_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y S A0 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN1 Y S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y S_b A1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN2 S_b S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 S_b S VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
