.SUBCKT foreign_model A Y VDD VSS
MN1 Y A VSS VSS nokit_nmos w=0.74u l=0.13u
.ENDS
