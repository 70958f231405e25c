* Brovane channel fixture
* Supplies, differential clock from 50 ohms, the macro, its output network
* and the 50-ohm load. The deck that includes it sets fc and drives the
* enables and band_sel. The leaf cells and the drawn blocks come from the
* netlist that signoff supplies.

.include spice/channel.spice
.include spice/output_network.spice

.param tedge=25p
.options method=gear reltol=1e-4 maxord=2

* Supplies
Vvddh vddh 0 {vdd}
Vvddl vddl 0 {vlogic}

* Differential clock from 50 ohms
Vclk_p src_clk_p 0 PULSE(0 {vlogic} 0 {tedge} {tedge} {0.5/fc-tedge} {1/fc})
Rclk_p src_clk_p clk_p 50
Vclk_n src_clk_n 0 PULSE(0 {vlogic} {0.5/fc} {tedge} {tedge} {0.5/fc-tedge} {1/fc})
Rclk_n src_clk_n clk_n 50

* Macro and its network
Xdut clk_p clk_n
+ en_t0 en_t1 en_t2 en_t3 en_t4 en_t5 en_t6 en_t7 en_t8 en_t9 en_t10 en_t11 en_t12 en_t13 en_t14
+ en_b0 en_b1 en_b2 en_b3 band_sel d_p d_n t_p t_n n_p n_n vddh vddl 0 channel
Xnet d_p d_n vddh out t_p t_n n_p n_n 0 output_network fc={fc}
Rload out 0 50
