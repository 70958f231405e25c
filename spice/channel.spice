* Brovane channel

.subckt channel clk_p clk_n
+ en_t0 en_t1 en_t2 en_t3 en_t4 en_t5 en_t6 en_t7 en_t8 en_t9 en_t10 en_t11 en_t12 en_t13 en_t14
+ en_b0 en_b1 en_b2 en_b3 band_sel d_p d_n t_p t_n n_p n_n vddh vddl vss

* Clock tapers
Xclk_p clk_p ck_p vddl vss clock_driver
Xclk_n clk_n ck_n vddl vss clock_driver

* Cell drivers, p half
Xdrv_p0 ck_p en_t0 g_p0 vddl vss cell_driver
Xdrv_p1 ck_p en_t1 g_p1 vddl vss cell_driver
Xdrv_p2 ck_p en_t2 g_p2 vddl vss cell_driver
Xdrv_p3 ck_p en_t3 g_p3 vddl vss cell_driver
Xdrv_p4 ck_p en_t4 g_p4 vddl vss cell_driver
Xdrv_p5 ck_p en_t5 g_p5 vddl vss cell_driver
Xdrv_p6 ck_p en_t6 g_p6 vddl vss cell_driver
Xdrv_p7 ck_p en_t7 g_p7 vddl vss cell_driver
Xdrv_p8 ck_p en_t8 g_p8 vddl vss cell_driver
Xdrv_p9 ck_p en_t9 g_p9 vddl vss cell_driver
Xdrv_p10 ck_p en_t10 g_p10 vddl vss cell_driver
Xdrv_p11 ck_p en_t11 g_p11 vddl vss cell_driver
Xdrv_p12 ck_p en_t12 g_p12 vddl vss cell_driver
Xdrv_p13 ck_p en_t13 g_p13 vddl vss cell_driver
Xdrv_p14 ck_p en_t14 g_p14 vddl vss cell_driver
Xdrv_p15 ck_p en_b3 g_p15 vddl vss cell_driver
Xdrv_p16 ck_p en_b2 g_p16 vddl vss cell_driver
Xdrv_p17 ck_p en_b1 g_p17 vddl vss cell_driver
Xdrv_p18 ck_p en_b0 g_p18 vddl vss cell_driver

* Cell drivers, n half
Xdrv_n0 ck_n en_t0 g_n0 vddl vss cell_driver
Xdrv_n1 ck_n en_t1 g_n1 vddl vss cell_driver
Xdrv_n2 ck_n en_t2 g_n2 vddl vss cell_driver
Xdrv_n3 ck_n en_t3 g_n3 vddl vss cell_driver
Xdrv_n4 ck_n en_t4 g_n4 vddl vss cell_driver
Xdrv_n5 ck_n en_t5 g_n5 vddl vss cell_driver
Xdrv_n6 ck_n en_t6 g_n6 vddl vss cell_driver
Xdrv_n7 ck_n en_t7 g_n7 vddl vss cell_driver
Xdrv_n8 ck_n en_t8 g_n8 vddl vss cell_driver
Xdrv_n9 ck_n en_t9 g_n9 vddl vss cell_driver
Xdrv_n10 ck_n en_t10 g_n10 vddl vss cell_driver
Xdrv_n11 ck_n en_t11 g_n11 vddl vss cell_driver
Xdrv_n12 ck_n en_t12 g_n12 vddl vss cell_driver
Xdrv_n13 ck_n en_t13 g_n13 vddl vss cell_driver
Xdrv_n14 ck_n en_t14 g_n14 vddl vss cell_driver
Xdrv_n15 ck_n en_b3 g_n15 vddl vss cell_driver
Xdrv_n16 ck_n en_b2 g_n16 vddl vss cell_driver
Xdrv_n17 ck_n en_b1 g_n17 vddl vss cell_driver
Xdrv_n18 ck_n en_b0 g_n18 vddl vss cell_driver

* Output stage
Xarr d_p d_n
+ g_p0 g_p1 g_p2 g_p3 g_p4 g_p5 g_p6 g_p7 g_p8 g_p9 g_p10 g_p11 g_p12 g_p13 g_p14 g_p15 g_p16 g_p17 g_p18
+ g_n0 g_n1 g_n2 g_n3 g_n4 g_n5 g_n6 g_n7 g_n8 g_n9 g_n10 g_n11 g_n12 g_n13 g_n14 g_n15 g_n16 g_n17 g_n18
+ vcas vss cell_array
Xbias vddh vcas vss cascode_bias

* vcas charge cancellation
* Enabling a cell pulls its cascode sources down and draws charge from vcas. Each
* enable injects the opposite charge through a cap_cmim scaled with its cell's
* fingers, 100 fF for an MSB cell. The charge drawn grows faster from ss_cold to
* ff_hot than VDDL does, so the value splits the error between the two corners.
Xcq_t0 en_t0 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t1 en_t1 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t2 en_t2 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t3 en_t3 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t4 en_t4 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t5 en_t5 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t6 en_t6 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t7 en_t7 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t8 en_t8 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t9 en_t9 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t10 en_t10 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t11 en_t11 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t12 en_t12 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t13 en_t13 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_t14 en_t14 vcas cap_cmim w=8.16u l=8.16u m=1
Xcq_b0 en_b0 vcas cap_cmim w=2.04u l=2.04u m=1
Xcq_b1 en_b1 vcas cap_cmim w=2.89u l=2.89u m=1
Xcq_b2 en_b2 vcas cap_cmim w=4.08u l=4.08u m=1
Xcq_b3 en_b3 vcas cap_cmim w=5.77u l=5.77u m=1

* Band switch
Xtert t_p t_n band_sel vddh vddl vss tertiary_switch

* Trap switch
Xtrap n_p n_n band_sel vddh vddl vss trap_switch
.ends channel
