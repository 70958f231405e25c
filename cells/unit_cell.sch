v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brovane unit cell} -560 -560 0 0 0.5 0.5 {}
C {iopin.sym} -560 -420 0 0 {name=p1 lab=d}
C {ipin.sym} -560 -390 0 0 {name=p2 lab=g}
C {ipin.sym} -560 -360 0 0 {name=p3 lab=vcas}
C {iopin.sym} -560 -330 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=M2 l=0.45u w='nf*9.8u' ng='nf' m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -190 20 -210 {lab=d}
C {lab_pin.sym} 20 -210 0 1 {name=l1 sig_type=std_logic lab=d}
N -20 -160 -40 -160 {lab=vcas}
C {lab_pin.sym} -40 -160 0 0 {name=l2 sig_type=std_logic lab=vcas}
N 20 -130 20 -110 {lab=mid}
C {lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=mid}
N 20 -160 130 -160 {lab=vss}
C {lab_pin.sym} 130 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
T {cascode, 9.8u a finger at the hv minimum L
The cell runs current-limited by this device, so its
width sets full-code power: 2.8 x the first 3.5u cut
gave 19.5 dBm at tt within the 420 mW supply budget} 150 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1 l=0.13u w='nf*4.2u' ng='nf' m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 10 20 -10 {lab=mid}
C {lab_pin.sym} 20 -10 0 1 {name=l5 sig_type=std_logic lab=mid}
N -20 40 -40 40 {lab=g}
C {lab_pin.sym} -40 40 0 0 {name=l6 sig_type=std_logic lab=g}
N 20 70 20 90 {lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=vss}
N 20 40 20 70 {lab=vss}
T {switch, 4.2u a finger at L 0.13u
nf fingers, nf=4 by default} 150 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MK l=2u w='nf*0.15u' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 10 420 -10 {lab=mid}
C {lab_pin.sym} 420 -10 0 1 {name=l20 sig_type=std_logic lab=mid}
N 380 40 360 40 {lab=mid}
C {lab_pin.sym} 360 40 0 0 {name=l21 sig_type=std_logic lab=mid}
N 420 70 420 90 {lab=vss}
C {lab_pin.sym} 420 90 0 1 {name=l22 sig_type=std_logic lab=vss}
N 420 40 480 40 {lab=vss}
C {lab_pin.sym} 480 40 0 1 {name=l23 sig_type=std_logic lab=vss}
T {keeper, 0.15u a finger at L 2u, diode-connected.
It holds a disabled switch drain near 0.9 V, where
the cascode's leakage alone left it at 1.27 V at
ff_hot, and passes a few microamps while enabled} 560 20 0 0 0.2 0.2 {}
