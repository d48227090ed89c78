* aglay_inv_1 as Magic's extraction writes it, for the energy check
.subckt aglay_inv_1 A Y VDD VSS
X0 VDD A Y VDD sg13_lv_pmos ad=0.3706p pd=2.86u as=0.3706p ps=2.86u w=1.09u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 1e-16
Cw1 A VSS 1.5e-16
Cw2 A Y 4e-17
Cw3 VDD Y 8e-17
Cw4 VSS Y 1.6e-16
Cw5 VDD VSS 1.2e-16
.ends aglay_inv_1
