* two transmission gates in parallel between A and Y, one enabled by ckb and one by S
.SUBCKT tg_pair A Y CK ckb S sb VDD VSS
*.PININFO A:B Y:B CK:I ckb:I S:I sb:I VDD:B VSS:B
MN0 A ckb Y VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 A CK Y VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 Y S A VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP3 Y sb A VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
