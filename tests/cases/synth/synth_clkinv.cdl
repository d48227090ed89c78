* synth_clkinv: Z = !A while TE_B is 0 and floats while TE_B is 1, a clocked inverter with its own enable inverter
.SUBCKT synth_clkinv A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN1 te TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 te TE_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN2 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Z te n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Z TE_B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
