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
T {Enable input} -20 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R1 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -450 0 -470 {lab=en}
C {lab_pin.sym} 0 -470 0 1 {name=l1 sig_type=std_logic lab=en}
N 0 -390 0 -370 {lab=en_div}
C {lab_pin.sym} 0 -370 0 1 {name=l2 sig_type=std_logic lab=en_div}
T {about 2 kohm: with R2 the gates see 0.95 of
the pin, so no device sits at the port level} 130 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=R2 w=0.5u l=72u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -290 0 -310 {lab=en_div}
C {lab_pin.sym} 0 -310 0 1 {name=l3 sig_type=std_logic lab=en_div}
N 0 -230 0 -210 {lab=vss}
C {lab_pin.sym} 0 -210 0 1 {name=l4 sig_type=std_logic lab=vss}
T {about 38 kohm} 130 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -100 -40 -100 {lab=en_div}
C {lab_pin.sym} -40 -100 0 0 {name=l5 sig_type=std_logic lab=en_div}
N 20 -130 20 -150 {lab=rail}
C {lab_pin.sym} 20 -150 0 1 {name=l6 sig_type=std_logic lab=rail}
N 20 -70 20 -50 {lab=en_n}
C {lab_pin.sym} 20 -50 0 1 {name=l7 sig_type=std_logic lab=en_n}
N 20 -100 20 -130 {lab=rail}
T {drives the 160u header and the clamp} 150 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 60 -40 60 {lab=en_div}
C {lab_pin.sym} -40 60 0 0 {name=l8 sig_type=std_logic lab=en_div}
N 20 30 20 10 {lab=en_n}
C {lab_pin.sym} 20 10 0 1 {name=l9 sig_type=std_logic lab=en_n}
N 20 90 20 110 {lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l10 sig_type=std_logic lab=vss}
N 20 60 20 90 {lab=vss}
T {holds en_n low against the header channel} 150 40 0 0 0.2 0.2 {}
T {Clock inverter on the local rail} 560 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -420 0 0 {name=MP1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -420 520 -420 {lab=clk}
C {lab_pin.sym} 520 -420 0 0 {name=l11 sig_type=std_logic lab=clk}
N 580 -450 580 -470 {lab=rail}
C {lab_pin.sym} 580 -470 0 1 {name=l12 sig_type=std_logic lab=rail}
N 580 -390 580 -370 {lab=nx}
C {lab_pin.sym} 580 -370 0 1 {name=l13 sig_type=std_logic lab=nx}
N 580 -420 580 -450 {lab=rail}
T {sets the falling output edge and, with MN3,
the duty cycle at ss_hot on the lower rail} 710 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -260 0 0 {name=MN1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -260 520 -260 {lab=clk}
C {lab_pin.sym} 520 -260 0 0 {name=l14 sig_type=std_logic lab=clk}
N 580 -290 580 -310 {lab=nx}
C {lab_pin.sym} 580 -310 0 1 {name=l15 sig_type=std_logic lab=nx}
N 580 -230 580 -210 {lab=vss}
C {lab_pin.sym} 580 -210 0 1 {name=l16 sig_type=std_logic lab=vss}
N 580 -260 580 -230 {lab=vss}
T {nx runs in every state, so a disabled or newly
enabled cell sees the same overshoot on nx as
a running one} 560 -140 0 0 0.2 0.2 {}
T {Output NOR2} 1120 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -420 0 0 {name=MP2 l=0.13u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -420 1080 -420 {lab=en_n}
C {lab_pin.sym} 1080 -420 0 0 {name=l17 sig_type=std_logic lab=en_n}
N 1140 -450 1140 -470 {lab=rail}
C {lab_pin.sym} 1140 -470 0 1 {name=l18 sig_type=std_logic lab=rail}
N 1140 -390 1140 -370 {lab=gated}
C {lab_pin.sym} 1140 -370 0 1 {name=l19 sig_type=std_logic lab=gated}
N 1140 -420 1140 -450 {lab=rail}
T {enable header, wide so that MP3 alone sets
the rise} 1270 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -260 0 0 {name=MP3 l=0.13u w=56u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -260 1080 -260 {lab=nx}
C {lab_pin.sym} 1080 -260 0 0 {name=l20 sig_type=std_logic lab=nx}
N 1140 -290 1140 -310 {lab=gated}
C {lab_pin.sym} 1140 -310 0 1 {name=l21 sig_type=std_logic lab=gated}
N 1140 -230 1140 -210 {lab=out}
C {lab_pin.sym} 1140 -210 0 1 {name=l22 sig_type=std_logic lab=out}
N 1140 -260 1140 -290 {lab=gated}
T {with MP2 in series, as fast a rise into
16 fingers and 20 fF as the NAND2 driver had} 1270 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -100 0 0 {name=MN3 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 -100 1080 -100 {lab=nx}
C {lab_pin.sym} 1080 -100 0 0 {name=l23 sig_type=std_logic lab=nx}
N 1140 -130 1140 -150 {lab=out}
C {lab_pin.sym} 1140 -150 0 1 {name=l24 sig_type=std_logic lab=out}
N 1140 -70 1140 -50 {lab=vss}
C {lab_pin.sym} 1140 -50 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1140 -100 1140 -70 {lab=vss}
T {strong against MP3: the output falls early,
which keeps the overshoot small} 1270 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=MN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 60 1080 60 {lab=en_n}
C {lab_pin.sym} 1080 60 0 0 {name=l26 sig_type=std_logic lab=en_n}
N 1140 30 1140 10 {lab=out}
C {lab_pin.sym} 1140 10 0 1 {name=l27 sig_type=std_logic lab=out}
N 1140 90 1140 110 {lab=vss}
C {lab_pin.sym} 1140 110 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1140 60 1140 90 {lab=vss}
T {holds a disabled output low} 1270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MP5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -400 860 -400 {lab=en_div}
C {lab_pin.sym} 860 -400 0 0 {name=l42 sig_type=std_logic lab=en_div}
N 920 -430 920 -450 {lab=gated}
C {lab_pin.sym} 920 -450 0 1 {name=l43 sig_type=std_logic lab=gated}
N 920 -370 920 -350 {lab=mid}
C {lab_pin.sym} 920 -350 0 1 {name=l44 sig_type=std_logic lab=mid}
N 920 -400 960 -400 {lab=rail}
C {lab_pin.sym} 960 -400 0 1 {name=l45 sig_type=std_logic lab=rail}
T {holds the stack node of a disabled driver at the bleeder's
mid point, on as soon as en_div falls: floating, the header's
channel charge lifted it 0.16 V above the rail as en_n rose
(1.41 V across MP3 at ff, -40 C); held at vss, the clock's kick
through MP3 took it 0.2 V below vss (1.51 V across MP2). At mid
both devices see about half the rail. An nMOS on en_n was too
weak at mid while en_n was still rising. 4u is small against
the header} 700 -580 0 0 0.2 0.2 {}
C {capa.sym} 1140 220 0 0 {name=Cw_out m=1 value=20f}
N 1140 190 1140 170 {lab=out}
C {lab_pin.sym} 1140 170 0 1 {name=l29 sig_type=std_logic lab=out}
N 1140 250 1140 270 {lab=vss}
C {lab_pin.sym} 1140 270 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate: out to the 16 fingers} 1270 200 0 0 0.2 0.2 {}
T {Local rail} 1680 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1680 -420 0 0 {name=RS w=5u l=1.58u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1680 -450 1680 -470 {lab=vddl}
C {lab_pin.sym} 1680 -470 0 1 {name=l31 sig_type=std_logic lab=vddl}
N 1680 -390 1680 -370 {lab=rail}
C {lab_pin.sym} 1680 -370 0 1 {name=l32 sig_type=std_logic lab=rail}
T {about 100 ohm} 1810 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 -260 0 0 {name=CR model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
N 1680 -290 1680 -310 {lab=rail}
C {lab_pin.sym} 1680 -310 0 1 {name=l33 sig_type=std_logic lab=rail}
N 1680 -230 1680 -210 {lab=vss}
C {lab_pin.sym} 1680 -210 0 1 {name=l34 sig_type=std_logic lab=vss}
T {3 pF} 1810 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -100 0 0 {name=MB1 l=0.5u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 -100 1620 -100 {lab=rail}
C {lab_pin.sym} 1620 -100 0 0 {name=l35 sig_type=std_logic lab=rail}
N 1680 -130 1680 -150 {lab=rail}
C {lab_pin.sym} 1680 -150 0 1 {name=l36 sig_type=std_logic lab=rail}
N 1680 -70 1680 -50 {lab=mid}
C {lab_pin.sym} 1680 -50 0 1 {name=l37 sig_type=std_logic lab=mid}
N 1680 -100 1790 -100 {lab=vss}
C {lab_pin.sym} 1790 -100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {bleeder: two diodes in series draw twice
the current at ff as at tt and a quarter
at ss_hot, so the rail sits lowest where
the overshoot is largest} 1810 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 60 0 0 {name=MB2 l=0.5u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 60 1620 60 {lab=mid}
C {lab_pin.sym} 1620 60 0 0 {name=l39 sig_type=std_logic lab=mid}
N 1680 30 1680 10 {lab=mid}
C {lab_pin.sym} 1680 10 0 1 {name=l40 sig_type=std_logic lab=mid}
N 1680 90 1680 110 {lab=vss}
C {lab_pin.sym} 1680 110 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1680 60 1680 90 {lab=vss}
