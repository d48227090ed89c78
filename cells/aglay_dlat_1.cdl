* aglay_dlat_1: Q follows D while GATE is 1, positive-level latch
.SUBCKT aglay_dlat_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* clock inverter
MN1 gb GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 gb GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* D inverter, its PMOS folded into two fingers
MN2 db D VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
MP2 db D VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=1 m=1
* transmission gate into the storage node
MN3 s GATE db VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
MP3 s gb db VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* feedback inverter and the clocked inverter that holds s while GATE is 0
MN4 fb s VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 fb s VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN5 n1 fb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN6 s gb n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP5 p1 fb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP6 s GATE p1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* output inverter off the storage node
MN7 Q s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP7 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
