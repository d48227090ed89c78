.SUBCKT unknown_card A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 A Y VDD VSS aglay_inv_1
.ENDS
