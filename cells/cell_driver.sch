v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brovane cell driver} -560 -600 0 0 0.5 0.5 {}
C {ipin.sym} -560 -420 0 0 {name=p1 lab=clk}
C {ipin.sym} -560 -390 0 0 {name=p2 lab=en}
C {opin.sym} -560 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -560 -330 0 0 {name=p4 lab=vddl}
C {iopin.sym} -560 -300 0 0 {name=p5 lab=vss}
T {NAND2 on vddl} -20 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MP1 l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -410 20 -430 {lab=vddl}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vddl}
N -20 -380 -40 -380 {lab=clk}
C {lab_pin.sym} -40 -380 0 0 {name=l2 sig_type=std_logic lab=clk}
N 20 -350 20 -330 {lab=nx}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=nx}
N 20 -380 20 -410 {lab=vddl}
T {clk pull-up, sets the falling output edge
and the duty cycle with MN3} 150 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -380 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -410 580 -430 {lab=vddl}
C {lab_pin.sym} 580 -430 0 1 {name=l4 sig_type=std_logic lab=vddl}
N 540 -380 520 -380 {lab=en}
C {lab_pin.sym} 520 -380 0 0 {name=l5 sig_type=std_logic lab=en}
N 580 -350 580 -330 {lab=nx}
C {lab_pin.sym} 580 -330 0 1 {name=l6 sig_type=std_logic lab=nx}
N 580 -380 580 -410 {lab=vddl}
T {en pull-up, static, minimum} 710 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -230 20 -250 {lab=nx}
C {lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=nx}
N -20 -200 -40 -200 {lab=clk}
C {lab_pin.sym} -40 -200 0 0 {name=l8 sig_type=std_logic lab=clk}
N 20 -170 20 -150 {lab=n1}
C {lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=n1}
N 20 -200 130 -200 {lab=vss}
C {lab_pin.sym} 130 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
T {clk pull-down, top of the stack} 150 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MN2 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -70 20 -90 {lab=n1}
C {lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=n1}
N -20 -40 -40 -40 {lab=en}
C {lab_pin.sym} -40 -40 0 0 {name=l12 sig_type=std_logic lab=en}
N 20 -10 20 10 {lab=vss}
C {lab_pin.sym} 20 10 0 1 {name=l13 sig_type=std_logic lab=vss}
N 20 -40 20 -10 {lab=vss}
T {en pull-down, twice the clk device, so the
stack is fast without loading the clock line} 150 -60 0 0 0.2 0.2 {}
T {Output inverter on the local rail} 1100 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -380 0 0 {name=MP3 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -410 1140 -430 {lab=rail}
C {lab_pin.sym} 1140 -430 0 1 {name=l14 sig_type=std_logic lab=rail}
N 1100 -380 1080 -380 {lab=nx}
C {lab_pin.sym} 1080 -380 0 0 {name=l15 sig_type=std_logic lab=nx}
N 1140 -350 1140 -330 {lab=out}
C {lab_pin.sym} 1140 -330 0 1 {name=l16 sig_type=std_logic lab=out}
N 1140 -380 1140 -410 {lab=rail}
T {rise 28 ps (20-80%) at ss_cold
into 16 fingers and 20 fF} 1270 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -200 0 0 {name=MN3 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 -230 1140 -250 {lab=out}
C {lab_pin.sym} 1140 -250 0 1 {name=l17 sig_type=std_logic lab=out}
N 1100 -200 1080 -200 {lab=nx}
C {lab_pin.sym} 1080 -200 0 0 {name=l18 sig_type=std_logic lab=nx}
N 1140 -170 1140 -150 {lab=vss}
C {lab_pin.sym} 1140 -150 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1140 -200 1140 -170 {lab=vss}
T {strong against MP3: the output falls early,
which keeps the overshoot small} 1270 -220 0 0 0.2 0.2 {}
C {capa.sym} 1200 -40 0 0 {name=Cw_out m=1 value=20f}
N 1200 -70 1200 -90 {lab=out}
C {lab_pin.sym} 1200 -90 0 1 {name=l20 sig_type=std_logic lab=out}
N 1200 -10 1200 10 {lab=vss}
C {lab_pin.sym} 1200 10 0 1 {name=l21 sig_type=std_logic lab=vss}
T {wire estimate: out to the 16 fingers} 1240 -70 0 0 0.2 0.2 {}
T {Local rail} 1660 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1680 -380 0 0 {name=RS w=4u l=1.58u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1680 -410 1680 -430 {lab=vddl}
C {lab_pin.sym} 1680 -430 0 1 {name=l22 sig_type=std_logic lab=vddl}
N 1680 -350 1680 -330 {lab=rail}
C {lab_pin.sym} 1680 -330 0 1 {name=l23 sig_type=std_logic lab=rail}
T {about 120 ohm} 1810 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 -160 0 0 {name=CR model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
N 1680 -190 1680 -210 {lab=rail}
C {lab_pin.sym} 1680 -210 0 1 {name=l24 sig_type=std_logic lab=rail}
N 1680 -130 1680 -110 {lab=vss}
C {lab_pin.sym} 1680 -110 0 1 {name=l25 sig_type=std_logic lab=vss}
T {3 pF, ripple about 30 mV a cycle} 1810 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 -160 0 0 {name=RB w=2u l=14.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2240 -190 2240 -210 {lab=rail}
C {lab_pin.sym} 2240 -210 0 1 {name=l26 sig_type=std_logic lab=rail}
N 2240 -130 2240 -110 {lab=vss}
C {lab_pin.sym} 2240 -110 0 1 {name=l27 sig_type=std_logic lab=vss}
T {bleeder, about 1.9 kohm: the rail sits 6%
below vddl when disabled, so the overshoot
peaks at 1.295 V at ff, -40 C} 2370 -180 0 0 0.2 0.2 {}
