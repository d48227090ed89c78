* synth_dor3: Y = CLK*(A+B+C), footed domino without a keeper
.SUBCKT synth_dor3 CLK A B C Y VDD VSS
*.PININFO CLK:I A:I B:I C:I Y:O VDD:B VSS:B
MP1 dyn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 dyn A foot VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN2 dyn B foot VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN3 dyn C foot VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN4 foot CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 Y dyn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 Y dyn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
