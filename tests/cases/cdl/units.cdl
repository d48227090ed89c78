* suffixes, plain metres and continuation lines
.subckt units A Y VDD VSS
*.PININFO A:I Y:O
MN1 Y A VSS VSS sg13_lv_nmos
+ w=740n l=1.3e-7
+ ng=2 m=1
* a comment between cards
MP1 Y A VDD VDD SG13_LV_PMOS w=1.09u l=0.13u
.ends units
