v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brovane level shifter} -560 -600 0 0 0.5 0.5 {}
C {ipin.sym} -560 -420 0 0 {name=p1 lab=in}
C {opin.sym} -560 -390 0 0 {name=p2 lab=out}
C {opin.sym} -560 -360 0 0 {name=p3 lab=outb}
C {iopin.sym} -560 -330 0 0 {name=p4 lab=vddh}
C {iopin.sym} -560 -300 0 0 {name=p5 lab=vddl}
C {iopin.sym} -560 -270 0 0 {name=p6 lab=vss}
T {Input inverter on vddl} -20 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MI2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -390 20 -410 {lab=vddl}
C {lab_pin.sym} 20 -410 0 1 {name=l1 sig_type=std_logic lab=vddl}
N -20 -360 -40 -360 {lab=in}
C {lab_pin.sym} -40 -360 0 0 {name=l2 sig_type=std_logic lab=in}
N 20 -330 20 -310 {lab=inb}
C {lab_pin.sym} 20 -310 0 1 {name=l3 sig_type=std_logic lab=inb}
N 20 -360 20 -390 {lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -210 20 -230 {lab=inb}
C {lab_pin.sym} 20 -230 0 1 {name=l4 sig_type=std_logic lab=inb}
N -20 -180 -40 -180 {lab=in}
C {lab_pin.sym} -40 -180 0 0 {name=l5 sig_type=std_logic lab=in}
N 20 -150 20 -130 {lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 -180 20 -150 {lab=vss}
T {drives the gate of MN2 only} 150 -200 0 0 0.2 0.2 {}
T {Latch on vddh} 540 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -360 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 -390 580 -410 {lab=vddh}
C {lab_pin.sym} 580 -410 0 1 {name=l7 sig_type=std_logic lab=vddh}
N 540 -360 520 -360 {lab=q}
C {lab_pin.sym} 520 -360 0 0 {name=l8 sig_type=std_logic lab=q}
N 580 -330 580 -310 {lab=qb}
C {lab_pin.sym} 580 -310 0 1 {name=l9 sig_type=std_logic lab=qb}
N 580 -360 580 -390 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -180 0 0 {name=MN1 l=0.45u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -210 580 -230 {lab=qb}
C {lab_pin.sym} 580 -230 0 1 {name=l10 sig_type=std_logic lab=qb}
N 540 -180 520 -180 {lab=in}
C {lab_pin.sym} 520 -180 0 0 {name=l11 sig_type=std_logic lab=in}
N 580 -150 580 -130 {lab=vss}
C {lab_pin.sym} 580 -130 0 1 {name=l12 sig_type=std_logic lab=vss}
N 580 -180 580 -150 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -360 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1140 -390 1140 -410 {lab=vddh}
C {lab_pin.sym} 1140 -410 0 1 {name=l13 sig_type=std_logic lab=vddh}
N 1100 -360 1080 -360 {lab=qb}
C {lab_pin.sym} 1080 -360 0 0 {name=l14 sig_type=std_logic lab=qb}
N 1140 -330 1140 -310 {lab=q}
C {lab_pin.sym} 1140 -310 0 1 {name=l15 sig_type=std_logic lab=q}
N 1140 -360 1140 -390 {lab=vddh}
T {2u, the narrowest finger of the drawn rows.
Each latch node carries one buffer input only.} 1270 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -180 0 0 {name=MN2 l=0.45u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1140 -210 1140 -230 {lab=q}
C {lab_pin.sym} 1140 -230 0 1 {name=l16 sig_type=std_logic lab=q}
N 1100 -180 1080 -180 {lab=inb}
C {lab_pin.sym} 1080 -180 0 0 {name=l17 sig_type=std_logic lab=inb}
N 1140 -150 1140 -130 {lab=vss}
C {lab_pin.sym} 1140 -130 0 1 {name=l18 sig_type=std_logic lab=vss}
N 1140 -180 1140 -150 {lab=vss}
T {pull-downs from vddl, 16u: at sf_cold with
vddh 2.2 V the latch flips at 4.5u and not
at 4u, so 16u leaves a margin of 3.5} 1270 -200 0 0 0.2 0.2 {}
T {out buffer on vddh} 1660 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -360 0 0 {name=MO2 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1700 -390 1700 -410 {lab=vddh}
C {lab_pin.sym} 1700 -410 0 1 {name=l21 sig_type=std_logic lab=vddh}
N 1660 -360 1640 -360 {lab=qb}
C {lab_pin.sym} 1640 -360 0 0 {name=l22 sig_type=std_logic lab=qb}
N 1700 -330 1700 -310 {lab=out}
C {lab_pin.sym} 1700 -310 0 1 {name=l23 sig_type=std_logic lab=out}
N 1700 -360 1700 -390 {lab=vddh}
T {charges the 1.2 pF switch gate and holds it
against the Ct nodes' coupling} 1830 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -180 0 0 {name=MO1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1700 -210 1700 -230 {lab=out}
C {lab_pin.sym} 1700 -230 0 1 {name=l24 sig_type=std_logic lab=out}
N 1660 -180 1640 -180 {lab=qb}
C {lab_pin.sym} 1640 -180 0 0 {name=l25 sig_type=std_logic lab=qb}
N 1700 -150 1700 -130 {lab=vss}
C {lab_pin.sym} 1700 -130 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1700 -180 1700 -150 {lab=vss}
T {sized as the outb buffer, so that both
latch nodes carry the same load} 1830 -200 0 0 0.2 0.2 {}
T {outb buffer on vddh} 2220 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -360 0 0 {name=MB2 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2260 -390 2260 -410 {lab=vddh}
C {lab_pin.sym} 2260 -410 0 1 {name=l27 sig_type=std_logic lab=vddh}
N 2220 -360 2200 -360 {lab=q}
C {lab_pin.sym} 2200 -360 0 0 {name=l28 sig_type=std_logic lab=q}
N 2260 -330 2260 -310 {lab=outb}
C {lab_pin.sym} 2260 -310 0 1 {name=l29 sig_type=std_logic lab=outb}
N 2260 -360 2260 -390 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -180 0 0 {name=MB1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2260 -210 2260 -230 {lab=outb}
C {lab_pin.sym} 2260 -230 0 1 {name=l30 sig_type=std_logic lab=outb}
N 2220 -180 2200 -180 {lab=q}
C {lab_pin.sym} 2200 -180 0 0 {name=l31 sig_type=std_logic lab=q}
N 2260 -150 2260 -130 {lab=vss}
C {lab_pin.sym} 2260 -130 0 1 {name=l32 sig_type=std_logic lab=vss}
N 2260 -180 2260 -150 {lab=vss}
T {moves the Ct nodes through the two
1 kohm resistors in about 40 ns at ss_cold} 2390 -200 0 0 0.2 0.2 {}
