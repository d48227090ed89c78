* synth_inv_lower: y = !a, written in lower case as SPICE allows
.subckt synth_inv_lower a y vdd vss
*.pininfo a:I y:O vdd:B vss:B
mn1 y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
mp1 y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
