* The cells of bench startup
* tertiary_switch, extracted by Magic
.subckt tertiary_switch t_p t_n band_sel vddh vddl vss
.ends tertiary_switch
.subckt cascode_bias vddh vcas vss
.ends
