* The cells of bench channel
* cell_array, extracted by Magic
.subckt cell_array d_p d_n vcas vss
.ends cell_array
* tertiary_switch, extracted by Magic
.subckt tertiary_switch t_p t_n band_sel vddh vddl vss
.ends tertiary_switch
.subckt clock_driver clk clk_p clk_n vddl vss
.ends
.subckt cell_driver en clk_p g vddl vss
.ends
.subckt cascode_bias vddh vcas vss
.ends
