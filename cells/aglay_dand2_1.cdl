* aglay_dand2_1: Y = CLK & A & B, footed domino with keeper and internal precharger
.SUBCKT aglay_dand2_1 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
* precharge, toggle study size
MP1 dyn CLK VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* stack precharger, least width, charges the stack node only
MP2 stack CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* keeper, least width, longest gate that holds the A noise floor at 0.6 V (1.2 V, 125 C)
MP3 dyn Y VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
* stack and foot, full N band for the fastest evaluation
MN1 dyn A stack VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
MN2 stack B foot VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
MN3 foot CLK VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
* output inverter skewed for a rising Y: least N width, full P band
MN4 Y dyn VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 Y dyn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
