v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brovane clock driver} -560 -560 0 0 0.5 0.5 {}
C {ipin.sym} -560 -420 0 0 {name=p1 lab=in}
C {opin.sym} -560 -390 0 0 {name=p2 lab=out}
C {iopin.sym} -560 -360 0 0 {name=p3 lab=vddl}
C {iopin.sym} -560 -330 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=22u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -330 20 -350 {lab=vddl}
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=vddl}
N -20 -300 -40 -300 {lab=in}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=in}
N 20 -270 20 -250 {lab=a}
C {lab_pin.sym} 20 -250 0 1 {name=l3 sig_type=std_logic lab=a}
N 20 -300 20 -330 {lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MN1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -150 20 -170 {lab=a}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=a}
N -20 -120 -40 -120 {lab=in}
C {lab_pin.sym} -40 -120 0 0 {name=l5 sig_type=std_logic lab=in}
N 20 -90 20 -70 {lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 -120 20 -90 {lab=vss}
T {fed from 50 ohm: p/n 2.2 centres the
threshold for the 25 ps input edge} 150 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MP2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -330 580 -350 {lab=vddl}
C {lab_pin.sym} 580 -350 0 1 {name=l7 sig_type=std_logic lab=vddl}
N 540 -300 520 -300 {lab=a}
C {lab_pin.sym} 520 -300 0 0 {name=l8 sig_type=std_logic lab=a}
N 580 -270 580 -250 {lab=b}
C {lab_pin.sym} 580 -250 0 1 {name=l9 sig_type=std_logic lab=b}
N 580 -300 580 -330 {lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -120 0 0 {name=MN2 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -150 580 -170 {lab=b}
C {lab_pin.sym} 580 -170 0 1 {name=l10 sig_type=std_logic lab=b}
N 540 -120 520 -120 {lab=a}
C {lab_pin.sym} 520 -120 0 0 {name=l11 sig_type=std_logic lab=a}
N 580 -90 580 -70 {lab=vss}
C {lab_pin.sym} 580 -70 0 1 {name=l12 sig_type=std_logic lab=vss}
N 580 -120 580 -90 {lab=vss}
T {fanout 3} 710 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 0 {name=MP3 l=0.13u w=180u ng=90 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -330 1140 -350 {lab=vddl}
C {lab_pin.sym} 1140 -350 0 1 {name=l13 sig_type=std_logic lab=vddl}
N 1100 -300 1080 -300 {lab=b}
C {lab_pin.sym} 1080 -300 0 0 {name=l14 sig_type=std_logic lab=b}
N 1140 -270 1140 -250 {lab=c}
C {lab_pin.sym} 1140 -250 0 1 {name=l15 sig_type=std_logic lab=c}
N 1140 -300 1140 -330 {lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -120 0 0 {name=MN3 l=0.13u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 -150 1140 -170 {lab=c}
C {lab_pin.sym} 1140 -170 0 1 {name=l16 sig_type=std_logic lab=c}
N 1100 -120 1080 -120 {lab=b}
C {lab_pin.sym} 1080 -120 0 0 {name=l17 sig_type=std_logic lab=b}
N 1140 -90 1140 -70 {lab=vss}
C {lab_pin.sym} 1140 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
N 1140 -120 1140 -90 {lab=vss}
T {fanout 3} 1270 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=MP4 l=0.13u w=480u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 -330 1700 -350 {lab=vddl}
C {lab_pin.sym} 1700 -350 0 1 {name=l19 sig_type=std_logic lab=vddl}
N 1660 -300 1640 -300 {lab=c}
C {lab_pin.sym} 1640 -300 0 0 {name=l20 sig_type=std_logic lab=c}
N 1700 -270 1700 -250 {lab=out}
C {lab_pin.sym} 1700 -250 0 1 {name=l21 sig_type=std_logic lab=out}
N 1700 -300 1700 -330 {lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -120 0 0 {name=MN4 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 -150 1700 -170 {lab=out}
C {lab_pin.sym} 1700 -170 0 1 {name=l22 sig_type=std_logic lab=out}
N 1660 -120 1640 -120 {lab=c}
C {lab_pin.sym} 1640 -120 0 0 {name=l23 sig_type=std_logic lab=c}
N 1700 -90 1700 -70 {lab=vss}
C {lab_pin.sym} 1700 -70 0 1 {name=l24 sig_type=std_logic lab=vss}
N 1700 -120 1700 -90 {lab=vss}
T {19 clk inputs (0.9 pF) and 60 fF:
25 ps (20-80%) at ss_cold} 1830 -140 0 0 0.2 0.2 {}
C {capa.sym} 1480 80 0 0 {name=Cw_c m=1 value=8f}
N 1480 50 1480 30 {lab=c}
C {lab_pin.sym} 1480 30 0 1 {name=l25 sig_type=std_logic lab=c}
N 1480 110 1480 130 {lab=vss}
C {lab_pin.sym} 1480 130 0 1 {name=l26 sig_type=std_logic lab=vss}
T {wire estimate: c} 1520 50 0 0 0.2 0.2 {}
C {capa.sym} 2000 80 0 0 {name=Cw_out m=1 value=60f}
N 2000 50 2000 30 {lab=out}
C {lab_pin.sym} 2000 30 0 1 {name=l27 sig_type=std_logic lab=out}
N 2000 110 2000 130 {lab=vss}
C {lab_pin.sym} 2000 130 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire estimate: clock line across the array} 2040 50 0 0 0.2 0.2 {}
