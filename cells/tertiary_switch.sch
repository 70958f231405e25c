v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brovane tertiary switch} -560 -640 0 0 0.5 0.5 {}
C {iopin.sym} -560 -420 0 0 {name=p1 lab=t_p}
C {iopin.sym} -560 -390 0 0 {name=p2 lab=t_n}
C {ipin.sym} -560 -360 0 0 {name=p3 lab=band_sel}
C {iopin.sym} -560 -330 0 0 {name=p4 lab=vddh}
C {iopin.sym} -560 -300 0 0 {name=p5 lab=vddl}
C {iopin.sym} -560 -270 0 0 {name=p6 lab=vss}
C {level_shifter.sym} 0 -200 0 0 {name=x1}
N -120 -260 -140 -260 {lab=band_sel}
C {lab_pin.sym} -140 -260 0 0 {name=l1 sig_type=std_logic lab=band_sel}
N -120 -240 -140 -240 {lab=vddh}
C {lab_pin.sym} -140 -240 0 0 {name=l2 sig_type=std_logic lab=vddh}
N -120 -220 -140 -220 {lab=vddl}
C {lab_pin.sym} -140 -220 0 0 {name=l3 sig_type=std_logic lab=vddl}
N 120 -260 140 -260 {lab=g}
C {lab_pin.sym} 140 -260 0 1 {name=l4 sig_type=std_logic lab=g}
N 120 -240 140 -240 {lab=gb}
C {lab_pin.sym} 140 -240 0 1 {name=l5 sig_type=std_logic lab=gb}
N 120 -220 140 -220 {lab=vss}
C {lab_pin.sym} 140 -220 0 1 {name=l6 sig_type=std_logic lab=vss}
T {band_sel = 1 closes the switch (Ct in, low band)} -120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -440 0 0 {name=CA model=cap_cmim w='sqrt(ct/1.5e-3)' l='sqrt(ct/1.5e-3)' m=1 spiceprefix=X}
N 600 -470 600 -490 {lab=t_p}
C {lab_pin.sym} 600 -490 0 1 {name=l7 sig_type=std_logic lab=t_p}
N 600 -410 600 -390 {lab=a}
C {lab_pin.sym} 600 -390 0 1 {name=l8 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1300 -440 0 0 {name=CB model=cap_cmim w='sqrt(ct/1.5e-3)' l='sqrt(ct/1.5e-3)' m=1 spiceprefix=X}
N 1300 -470 1300 -490 {lab=b}
C {lab_pin.sym} 1300 -490 0 1 {name=l9 sig_type=std_logic lab=b}
N 1300 -410 1300 -390 {lab=t_n}
C {lab_pin.sym} 1300 -390 0 1 {name=l10 sig_type=std_logic lab=t_n}
T {Ct halves, square, ct each (symbol parameter, 0.64p).
0.64 pF halves set the low band with the output network and the trap,
found by its AC design. The perimeter adds about 0.2%.} 600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -240 0 0 {name=MSW l=0.45u w=800u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 -270 920 -290 {lab=a}
C {lab_pin.sym} 920 -290 0 1 {name=l11 sig_type=std_logic lab=a}
N 880 -240 860 -240 {lab=g}
C {lab_pin.sym} 860 -240 0 0 {name=l12 sig_type=std_logic lab=g}
N 920 -210 920 -190 {lab=b}
C {lab_pin.sym} 920 -190 0 1 {name=l13 sig_type=std_logic lab=b}
N 920 -240 1030 -240 {lab=vss}
C {lab_pin.sym} 1030 -240 0 1 {name=l14 sig_type=std_logic lab=vss}
T {800u/0.45u, 40 fingers} 1050 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -40 0 0 {name=RA w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 -70 600 -90 {lab=gb}
C {lab_pin.sym} 600 -90 0 1 {name=l15 sig_type=std_logic lab=gb}
N 600 -10 600 10 {lab=a}
C {lab_pin.sym} 600 10 0 1 {name=l16 sig_type=std_logic lab=a}
C {sg13g2_pr/rppd.sym} 1300 -40 0 0 {name=RB w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 -70 1300 -90 {lab=gb}
C {lab_pin.sym} 1300 -90 0 1 {name=l17 sig_type=std_logic lab=gb}
N 1300 -10 1300 10 {lab=b}
C {lab_pin.sym} 1300 10 0 1 {name=l18 sig_type=std_logic lab=b}
T {bias, 1 kohm each: a and b sit at vddh while the switch is open
and at vss while it is closed, so no node falls below ground} 600 40 0 0 0.2 0.2 {}
