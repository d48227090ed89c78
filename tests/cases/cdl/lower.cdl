* lower-case rails and ports, with a .PININFO in upper case
.subckt lower a y vdd Vss
*.PININFO A:I Y:O VDD:B VSS:B
mn1 y a Vss Vss sg13_lv_nmos w=0.74u l=0.13u
mp1 y a vdd vdd sg13_lv_pmos w=1.09u l=0.13u
.ends lower
