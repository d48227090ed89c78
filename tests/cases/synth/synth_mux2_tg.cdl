* synth_mux2_tg: X = S ? A1 : A0, inverted inputs through transmission gates into an output inverter
.SUBCKT synth_mux2_tg A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN1 sb S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 sb S VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN2 a0b A0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 a0b A0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN3 a1b A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP3 a1b A1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN4 xb sb a0b VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP4 xb S a0b VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN5 xb S a1b VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP5 xb sb a1b VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN6 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
