* NMOS body on the lower-case supply
.subckt body_lower a y vdd vss
*.pininfo a:I y:O vdd:B vss:B
mp1 y a vdd vdd sg13_lv_pmos w=1.09u l=0.13u
mn1 y a vss vdd sg13_lv_nmos w=0.74u l=0.13u
.ends
