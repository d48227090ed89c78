* aglay_fill_2: rails, well and implant only
.SUBCKT aglay_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
