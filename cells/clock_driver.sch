v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brovane clock driver} -560 -600 0 0 0.5 0.5 {}
C {ipin.sym} -560 -420 0 0 {name=p1 lab=in}
C {opin.sym} -560 -390 0 0 {name=p2 lab=out}
C {iopin.sym} -560 -360 0 0 {name=p3 lab=vddl}
C {iopin.sym} -560 -330 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=RT w=2u l=19.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N -300 -230 -300 -250 {lab=in}
C {lab_pin.sym} -300 -250 0 1 {name=l1 sig_type=std_logic lab=in}
N -300 -170 -300 -150 {lab=vss}
C {lab_pin.sym} -300 -150 0 1 {name=l2 sig_type=std_logic lab=vss}
T {about 2.6 kohm: the 50-ohm source then
sets the pin 2% below vlogic, so the first
stage never sees the full port level} -170 -220 0 0 0.2 0.2 {}
T {First stage} -20 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MP1 l=0.13u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -420 -40 -420 {lab=in}
C {lab_pin.sym} -40 -420 0 0 {name=l3 sig_type=std_logic lab=in}
N 20 -450 20 -470 {lab=first}
C {lab_pin.sym} 20 -470 0 1 {name=l4 sig_type=std_logic lab=first}
N 20 -390 20 -370 {lab=a}
C {lab_pin.sym} 20 -370 0 1 {name=l5 sig_type=std_logic lab=a}
N 20 -420 20 -450 {lab=first}
T {p/n 2.6 centres the threshold on its own
rail for the 25 ps input edge} 150 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MN1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -260 -40 -260 {lab=in}
C {lab_pin.sym} -40 -260 0 0 {name=l6 sig_type=std_logic lab=in}
N 20 -290 20 -310 {lab=a}
C {lab_pin.sym} 20 -310 0 1 {name=l7 sig_type=std_logic lab=a}
N 20 -230 20 -210 {lab=vss}
C {lab_pin.sym} 20 -210 0 1 {name=l8 sig_type=std_logic lab=vss}
N 20 -260 20 -230 {lab=vss}
C {sg13g2_pr/rppd.sym} 20 -60 0 0 {name=RF w=4u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 -90 20 -110 {lab=vddl}
C {lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=vddl}
N 20 -30 20 -10 {lab=first}
C {lab_pin.sym} 20 -10 0 1 {name=l10 sig_type=std_logic lab=first}
T {about 90 ohm} 150 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 100 0 0 {name=CF model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
N 20 70 20 50 {lab=first}
C {lab_pin.sym} 20 50 0 1 {name=l11 sig_type=std_logic lab=first}
N 20 130 20 150 {lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {3 pF} 150 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MB1 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 260 -40 260 {lab=first}
C {lab_pin.sym} -40 260 0 0 {name=l13 sig_type=std_logic lab=first}
N 20 230 20 210 {lab=first}
C {lab_pin.sym} 20 210 0 1 {name=l14 sig_type=std_logic lab=first}
N 20 290 20 310 {lab=first_mid}
C {lab_pin.sym} 20 310 0 1 {name=l15 sig_type=std_logic lab=first_mid}
N 20 260 130 260 {lab=vss}
C {lab_pin.sym} 130 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {a overshoots most, so this rail sits about
20 mV below the taper rail} 150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MB2 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 420 -40 420 {lab=first_mid}
C {lab_pin.sym} -40 420 0 0 {name=l17 sig_type=std_logic lab=first_mid}
N 20 390 20 370 {lab=first_mid}
C {lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=first_mid}
N 20 450 20 470 {lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=vss}
N 20 420 20 450 {lab=vss}
T {Taper on its own rail} 560 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -420 0 0 {name=MP2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -420 520 -420 {lab=a}
C {lab_pin.sym} 520 -420 0 0 {name=l20 sig_type=std_logic lab=a}
N 580 -450 580 -470 {lab=rail}
C {lab_pin.sym} 580 -470 0 1 {name=l21 sig_type=std_logic lab=rail}
N 580 -390 580 -370 {lab=b}
C {lab_pin.sym} 580 -370 0 1 {name=l22 sig_type=std_logic lab=b}
N 580 -420 580 -450 {lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -260 0 0 {name=MN2 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -260 520 -260 {lab=a}
C {lab_pin.sym} 520 -260 0 0 {name=l23 sig_type=std_logic lab=a}
N 580 -290 580 -310 {lab=b}
C {lab_pin.sym} 580 -310 0 1 {name=l24 sig_type=std_logic lab=b}
N 580 -230 580 -210 {lab=vss}
C {lab_pin.sym} 580 -210 0 1 {name=l25 sig_type=std_logic lab=vss}
N 580 -260 580 -230 {lab=vss}
T {fanout 3} 710 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -420 0 0 {name=MP3 l=0.13u w=180u ng=90 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -420 1080 -420 {lab=b}
C {lab_pin.sym} 1080 -420 0 0 {name=l26 sig_type=std_logic lab=b}
N 1140 -450 1140 -470 {lab=rail}
C {lab_pin.sym} 1140 -470 0 1 {name=l27 sig_type=std_logic lab=rail}
N 1140 -390 1140 -370 {lab=c}
C {lab_pin.sym} 1140 -370 0 1 {name=l28 sig_type=std_logic lab=c}
N 1140 -420 1140 -450 {lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -260 0 0 {name=MN3 l=0.13u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 -260 1080 -260 {lab=b}
C {lab_pin.sym} 1080 -260 0 0 {name=l29 sig_type=std_logic lab=b}
N 1140 -290 1140 -310 {lab=c}
C {lab_pin.sym} 1140 -310 0 1 {name=l30 sig_type=std_logic lab=c}
N 1140 -230 1140 -210 {lab=vss}
C {lab_pin.sym} 1140 -210 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1140 -260 1140 -230 {lab=vss}
T {fanout 3} 1270 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -420 0 0 {name=MP4 l=0.13u w=480u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 -420 1640 -420 {lab=c}
C {lab_pin.sym} 1640 -420 0 0 {name=l32 sig_type=std_logic lab=c}
N 1700 -450 1700 -470 {lab=rail}
C {lab_pin.sym} 1700 -470 0 1 {name=l33 sig_type=std_logic lab=rail}
N 1700 -390 1700 -370 {lab=out}
C {lab_pin.sym} 1700 -370 0 1 {name=l34 sig_type=std_logic lab=out}
N 1700 -420 1700 -450 {lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -260 0 0 {name=MN4 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 -260 1640 -260 {lab=c}
C {lab_pin.sym} 1640 -260 0 0 {name=l35 sig_type=std_logic lab=c}
N 1700 -290 1700 -310 {lab=out}
C {lab_pin.sym} 1700 -310 0 1 {name=l36 sig_type=std_logic lab=out}
N 1700 -230 1700 -210 {lab=vss}
C {lab_pin.sym} 1700 -210 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1700 -260 1700 -230 {lab=vss}
T {19 clk inputs of 36u each and 60 fF} 1830 -280 0 0 0.2 0.2 {}
C {capa.sym} 1500 -60 0 0 {name=Cw_c m=1 value=8f}
N 1500 -90 1500 -110 {lab=c}
C {lab_pin.sym} 1500 -110 0 1 {name=l38 sig_type=std_logic lab=c}
N 1500 -30 1500 -10 {lab=vss}
C {lab_pin.sym} 1500 -10 0 1 {name=l39 sig_type=std_logic lab=vss}
T {wire estimate: c} 1630 -80 0 0 0.2 0.2 {}
C {capa.sym} 2020 -60 0 0 {name=Cw_out m=1 value=60f}
N 2020 -90 2020 -110 {lab=out}
C {lab_pin.sym} 2020 -110 0 1 {name=l40 sig_type=std_logic lab=out}
N 2020 -30 2020 -10 {lab=vss}
C {lab_pin.sym} 2020 -10 0 1 {name=l41 sig_type=std_logic lab=vss}
T {wire estimate: clock line across the array} 2150 -80 0 0 0.2 0.2 {}
T {Taper rail} 560 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 580 120 0 0 {name=RR w=60u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 580 90 580 70 {lab=vddl}
C {lab_pin.sym} 580 70 0 1 {name=l42 sig_type=std_logic lab=vddl}
N 580 150 580 170 {lab=rail}
C {lab_pin.sym} 580 170 0 1 {name=l43 sig_type=std_logic lab=rail}
T {about 10 ohm} 710 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 280 0 0 {name=CT model=cap_cmim w=70u l=70u m=30 spiceprefix=X}
N 580 250 580 230 {lab=rail}
C {lab_pin.sym} 580 230 0 1 {name=l44 sig_type=std_logic lab=rail}
N 580 310 580 330 {lab=vss}
C {lab_pin.sym} 580 330 0 1 {name=l45 sig_type=std_logic lab=vss}
T {thirty 7.35 pF plates, 220 pF} 710 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 440 0 0 {name=MB3 l=0.5u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 440 520 440 {lab=rail}
C {lab_pin.sym} 520 440 0 0 {name=l46 sig_type=std_logic lab=rail}
N 580 410 580 390 {lab=rail}
C {lab_pin.sym} 580 390 0 1 {name=l47 sig_type=std_logic lab=rail}
N 580 470 580 490 {lab=mid}
C {lab_pin.sym} 580 490 0 1 {name=l48 sig_type=std_logic lab=mid}
N 580 440 690 440 {lab=vss}
C {lab_pin.sym} 690 440 0 1 {name=l49 sig_type=std_logic lab=vss}
T {bleeder: holds the rail 70 to 85 mV down
at ff while the clock is stopped, because
the first edges of a burst overshoot as
much as the later ones} 710 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=MB4 l=0.5u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 600 520 600 {lab=mid}
C {lab_pin.sym} 520 600 0 0 {name=l50 sig_type=std_logic lab=mid}
N 580 570 580 550 {lab=mid}
C {lab_pin.sym} 580 550 0 1 {name=l51 sig_type=std_logic lab=mid}
N 580 630 580 650 {lab=vss}
C {lab_pin.sym} 580 650 0 1 {name=l52 sig_type=std_logic lab=vss}
N 580 600 580 630 {lab=vss}
