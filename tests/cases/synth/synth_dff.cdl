* synth_dff: Q = D and Q_N = !D at the rising edge of CLK, a master-slave flip-flop without reset
.SUBCKT synth_dff D CLK Q Q_N VDD VSS
*.PININFO D:I CLK:I Q:O Q_N:O VDD:B VSS:B
MN1 cb CLK VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP1 cb CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN2 c cb VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 c cb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN3 db D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP3 db D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN4 m cb db VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP4 m c db VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN5 mb m VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP5 mb m VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN6 n1 mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN7 m c n1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP6 p1 mb VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP7 m cb p1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN8 s c mb VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP8 s cb mb VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN9 sb s VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP9 sb s VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN10 n2 sb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN11 s cb n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP10 p2 sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP11 s c p2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN12 Q sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP12 Q sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN13 Q_N s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP13 Q_N s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
