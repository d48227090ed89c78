* synth_dlat: Q follows D while GATE is 1, a transmission gate into a storage node held by a clocked inverter
.SUBCKT synth_dlat D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN1 gb GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 gb GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN2 g gb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 g gb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN3 db D VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP3 db D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN4 s g db VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP4 s gb db VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN5 fb s VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP5 fb s VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN6 n1 fb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN7 s gb n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP6 p1 fb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP7 s g p1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN8 Q s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP8 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
