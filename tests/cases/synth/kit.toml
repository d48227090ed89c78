# kit cell of the same function for every netlist of this folder, whose width the suite reads from this LEF
lef = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

[cells]
synth_aoi21 = "sg13g2_a21oi_1"
synth_aoi21_kitsize = "sg13g2_a21oi_1"
synth_buf = "sg13g2_buf_1"
synth_buf_keeper = "sg13g2_buf_1"
synth_buf_keeper_l265 = "sg13g2_buf_1"
synth_dand2 = "sg13g2_and2_1"
synth_dlat = "sg13g2_dlhq_1"
synth_dor3 = "sg13g2_or3_1"
synth_mux2_tg = "sg13g2_mux2_1"
synth_nand2 = "sg13g2_nand2_1"
synth_nand2_kitsize = "sg13g2_nand2_1"
synth_nand2_mixed = "sg13g2_nand2_1"
synth_nand2_steps = "sg13g2_nand2_2"
synth_nand2_unequal = "sg13g2_nand2_1"
synth_nand3 = "sg13g2_nand3_1"
synth_nor2 = "sg13g2_nor2_1"
synth_nor2_kitsize = "sg13g2_nor2_1"
synth_nor3 = "sg13g2_nor3_1"
synth_oai21 = "sg13g2_o21ai_1"
synth_oai21_kitsize = "sg13g2_o21ai_1"
synth_oai21_long = "sg13g2_o21ai_1"
synth_xor2 = "sg13g2_xor2_1"
synth_xor2_kitsize = "sg13g2_xor2_1"

# inverters go to the kit inverter of the same drive: those with one 0.74 um NMOS finger or less
# to sg13g2_inv_1, and those with two fingers or the 2.24 um PMOS of sg13g2_inv_2 to that cell
synth_inv_fold = "sg13g2_inv_1"
synth_inv_l135 = "sg13g2_inv_1"
synth_inv_l145_l155 = "sg13g2_inv_1"
synth_inv_lower = "sg13g2_inv_1"
synth_inv_odd = "sg13g2_inv_1"
synth_inv_small = "sg13g2_inv_1"
synth_inv_fold3 = "sg13g2_inv_2"
synth_inv_ng2 = "sg13g2_inv_2"

# the kit has no single-drive tristate inverter and no flip-flop without reset, so the clocked inverter goes to
# the smallest tristate inverter and the flip-flop to the reset flip-flop with both outputs
synth_clkinv = "sg13g2_einvn_2"
synth_dff = "sg13g2_dfrbp_1"
