* a subcircuit whose port list runs over two lines
.subckt two_line_cell A B
+ Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends two_line_cell
