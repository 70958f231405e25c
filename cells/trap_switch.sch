v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brovane trap switch} -560 -640 0 0 0.5 0.5 {}
C {iopin.sym} -560 -420 0 0 {name=p1 lab=n_p}
C {iopin.sym} -560 -390 0 0 {name=p2 lab=n_n}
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
T {band_sel = 1 closes the switch (Cn alone, low band)} -120 -60 0 0 0.2 0.2 {}
T {The tertiary switch's shifter. Its buffers were sized for
a 1.2 pF gate and 9 pF of bias nodes, and see 0.66 pF and
about 4.5 pF here, so they are kept rather than shrunk.} -120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -440 0 0 {name=CA model=cap_cmim w='sqrt(cn/1.5e-3)' l='sqrt(cn/1.5e-3)' m=1 spiceprefix=X}
N 600 -470 600 -490 {lab=n_p}
C {lab_pin.sym} 600 -490 0 1 {name=l7 sig_type=std_logic lab=n_p}
N 600 -410 600 -390 {lab=a}
C {lab_pin.sym} 600 -390 0 1 {name=l8 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1300 -440 0 0 {name=CB model=cap_cmim w='sqrt(cn/1.5e-3)' l='sqrt(cn/1.5e-3)' m=1 spiceprefix=X}
N 1300 -470 1300 -490 {lab=n_n}
C {lab_pin.sym} 1300 -490 0 1 {name=l9 sig_type=std_logic lab=n_n}
N 1300 -410 1300 -390 {lab=b}
C {lab_pin.sym} 1300 -390 0 1 {name=l10 sig_type=std_logic lab=b}
T {Cn halves, square, cn each (symbol parameter, 1.45p).
With Ln 0.340 nH a half they put the closed trap's zero
near 7.2 GHz. Bottom plates on a and b, so that n_p and
n_n carry no plate parasitic.} 600 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -240 0 0 {name=CNA model=cap_cmim w='sqrt(cnode/1.5e-3)' l='sqrt(cnode/1.5e-3)' m=1 spiceprefix=X}
N 400 -270 400 -290 {lab=vss}
C {lab_pin.sym} 400 -290 0 1 {name=l19 sig_type=std_logic lab=vss}
N 400 -210 400 -190 {lab=a}
C {lab_pin.sym} 400 -190 0 1 {name=l20 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1500 -240 0 0 {name=CNB model=cap_cmim w='sqrt(cnode/1.5e-3)' l='sqrt(cnode/1.5e-3)' m=1 spiceprefix=X}
N 1500 -270 1500 -290 {lab=vss}
C {lab_pin.sym} 1500 -290 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1500 -210 1500 -190 {lab=b}
C {lab_pin.sym} 1500 -190 0 1 {name=l22 sig_type=std_logic lab=b}
T {node capacitors, cnode each (1.95p).
Open, Cn in series with them puts the zero
near 9.4 GHz, and they divide the open
switch's node swing to about 0.42 of n_p's.
The network's AC design counts the 440u
switch's off capacitance beside them.
Bottom plates on a and b, as for Cn.} 1560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -240 0 0 {name=MSW l=0.45u w=440u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 -270 920 -290 {lab=a}
C {lab_pin.sym} 920 -290 0 1 {name=l11 sig_type=std_logic lab=a}
N 880 -240 860 -240 {lab=g}
C {lab_pin.sym} 860 -240 0 0 {name=l12 sig_type=std_logic lab=g}
N 920 -210 920 -190 {lab=b}
C {lab_pin.sym} 920 -190 0 1 {name=l13 sig_type=std_logic lab=b}
N 920 -240 1030 -240 {lab=vss}
C {lab_pin.sym} 1030 -240 0 1 {name=l14 sig_type=std_logic lab=vss}
T {440u/0.45u, 22 fingers of 20u as in the tertiary switch.
The network design takes 9.44 ohm closed (a 220u switch at
tt). With 40 mA at 2.2 GHz a 220u switch reads 17.6 ohm at
ss_hot, 440u about 7.7, which leaves room for strap resistance.} 1050 -160 0 0 0.2 0.2 {}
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
and at vss while it is closed, so no node falls below ground.
With about 2.2 pF on each node they settle in a few ns.} 600 40 0 0 0.2 0.2 {}
