* Brovane cell array

* MSB cell, both halves
* Four segments of four fingers a half, each its own instance, so that every
* segment draws its own mismatch as the common-centroid layout will.
.subckt msb_cell d_p d_n g_p g_n vcas vss
Xp0 d_p g_p vcas vss unit_cell nf=4
Xp1 d_p g_p vcas vss unit_cell nf=4
Xp2 d_p g_p vcas vss unit_cell nf=4
Xp3 d_p g_p vcas vss unit_cell nf=4
Xn0 d_n g_n vcas vss unit_cell nf=4
Xn1 d_n g_n vcas vss unit_cell nf=4
Xn2 d_n g_n vcas vss unit_cell nf=4
Xn3 d_n g_n vcas vss unit_cell nf=4
.ends msb_cell

* LSB cells, both halves
* Every cell driver is sized for 16 fingers. The LSB cells make up the rest of
* that gate load with dummy lv gates of the unit finger's width (4.2 um), so
* each driver sees the same edge and the same local-rail drop as an MSB driver.
* A dummy has every diffusion on vss, so it lacks the Miller charge of a real
* switch, whose drain falls as its gate rises. The dummies are therefore about
* 1.35 times the missing fingers (11, 16, 18 and 18 for the 8, 4, 2 and 1 cells);
* with exactly the missing fingers each LSB finger gave 0.8 to 1.2% more than an
* MSB finger and every carry read low.
.subckt lsb8_cell d_p d_n g_p g_n vcas vss
Xp0 d_p g_p vcas vss unit_cell nf=4
Xp1 d_p g_p vcas vss unit_cell nf=4
Xn0 d_n g_n vcas vss unit_cell nf=4
Xn1 d_n g_n vcas vss unit_cell nf=4
XMdum_p vss g_p vss vss sg13_lv_nmos w=46.2u l=0.13u ng=11
XMdum_n vss g_n vss vss sg13_lv_nmos w=46.2u l=0.13u ng=11
.ends lsb8_cell

.subckt lsb4_cell d_p d_n g_p g_n vcas vss
Xp0 d_p g_p vcas vss unit_cell nf=4
Xn0 d_n g_n vcas vss unit_cell nf=4
XMdum_p vss g_p vss vss sg13_lv_nmos w=67.2u l=0.13u ng=16
XMdum_n vss g_n vss vss sg13_lv_nmos w=67.2u l=0.13u ng=16
.ends lsb4_cell

.subckt lsb2_cell d_p d_n g_p g_n vcas vss
Xp0 d_p g_p vcas vss unit_cell nf=2
Xn0 d_n g_n vcas vss unit_cell nf=2
XMdum_p vss g_p vss vss sg13_lv_nmos w=75.6u l=0.13u ng=18
XMdum_n vss g_n vss vss sg13_lv_nmos w=75.6u l=0.13u ng=18
.ends lsb2_cell

.subckt lsb1_cell d_p d_n g_p g_n vcas vss
Xp0 d_p g_p vcas vss unit_cell nf=1
Xn0 d_n g_n vcas vss unit_cell nf=1
XMdum_p vss g_p vss vss sg13_lv_nmos w=75.6u l=0.13u ng=18
XMdum_n vss g_n vss vss sg13_lv_nmos w=75.6u l=0.13u ng=18
.ends lsb1_cell

* Cell array
* Cells 0 to 14 are the thermometer MSB cells, 15 to 18 the binary LSB cells
* of 8, 4, 2 and 1 fingers.
.subckt cell_array d_p d_n
+ g_p0 g_p1 g_p2 g_p3 g_p4 g_p5 g_p6 g_p7 g_p8 g_p9 g_p10 g_p11 g_p12 g_p13 g_p14 g_p15 g_p16 g_p17 g_p18
+ g_n0 g_n1 g_n2 g_n3 g_n4 g_n5 g_n6 g_n7 g_n8 g_n9 g_n10 g_n11 g_n12 g_n13 g_n14 g_n15 g_n16 g_n17 g_n18
+ vcas vss
Xm0 d_p d_n g_p0 g_n0 vcas vss msb_cell
Xm1 d_p d_n g_p1 g_n1 vcas vss msb_cell
Xm2 d_p d_n g_p2 g_n2 vcas vss msb_cell
Xm3 d_p d_n g_p3 g_n3 vcas vss msb_cell
Xm4 d_p d_n g_p4 g_n4 vcas vss msb_cell
Xm5 d_p d_n g_p5 g_n5 vcas vss msb_cell
Xm6 d_p d_n g_p6 g_n6 vcas vss msb_cell
Xm7 d_p d_n g_p7 g_n7 vcas vss msb_cell
Xm8 d_p d_n g_p8 g_n8 vcas vss msb_cell
Xm9 d_p d_n g_p9 g_n9 vcas vss msb_cell
Xm10 d_p d_n g_p10 g_n10 vcas vss msb_cell
Xm11 d_p d_n g_p11 g_n11 vcas vss msb_cell
Xm12 d_p d_n g_p12 g_n12 vcas vss msb_cell
Xm13 d_p d_n g_p13 g_n13 vcas vss msb_cell
Xm14 d_p d_n g_p14 g_n14 vcas vss msb_cell
Xb3 d_p d_n g_p15 g_n15 vcas vss lsb8_cell
Xb2 d_p d_n g_p16 g_n16 vcas vss lsb4_cell
Xb1 d_p d_n g_p17 g_n17 vcas vss lsb2_cell
Xb0 d_p d_n g_p18 g_n18 vcas vss lsb1_cell

.ends cell_array
