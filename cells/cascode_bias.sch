v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brovane cascode bias} -560 -560 0 0 0.5 0.5 {}
C {iopin.sym} -560 -420 0 0 {name=p1 lab=vddh}
C {opin.sym} -560 -390 0 0 {name=p2 lab=vcas}
C {iopin.sym} -560 -360 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=RT w=30u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -350 0 -370 {lab=vddh}
C {lab_pin.sym} 0 -370 0 1 {name=l1 sig_type=std_logic lab=vddh}
N 0 -290 0 -270 {lab=vcas}
C {lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=vcas}
T {about 70 ohm, 7.3 mA at tt. Wide, so the contact
resistance stays a small part of it} 130 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -120 0 0 {name=MR l=0.45u w=68.6u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 -150 0 -170 {lab=vcas}
C {lab_pin.sym} 0 -170 0 1 {name=l3 sig_type=std_logic lab=vcas}
N -40 -120 -60 -120 {lab=vcas}
C {lab_pin.sym} -60 -120 0 0 {name=l27 sig_type=std_logic lab=vcas}
N 0 -90 0 -70 {lab=vss}
C {lab_pin.sym} 0 -70 0 1 {name=l4 sig_type=std_logic lab=vss}
N 0 -120 60 -120 {lab=vss}
C {lab_pin.sym} 60 -120 0 1 {name=l28 sig_type=std_logic lab=vss}
T {replica of the cascode, 7 fingers of 9.8u at L 0.45u,
diode-connected. vcas follows the hv threshold and
mobility, so a finger's knee current spreads 2.11 from
ss_hot to ff_hot (2.75 with a plain divider) and an
idle switch drain moves little over process. A rppd
in series with it spread the knee current more (2.18)
and was left out.} 130 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=C1 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 900 -230 900 -250 {lab=vcas}
C {lab_pin.sym} 900 -250 0 1 {name=l5 sig_type=std_logic lab=vcas}
N 900 -170 900 -150 {lab=vss}
C {lab_pin.sym} 900 -150 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 -200 0 0 {name=C2 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 1060 -230 1060 -250 {lab=vcas}
C {lab_pin.sym} 1060 -250 0 1 {name=l7 sig_type=std_logic lab=vcas}
N 1060 -170 1060 -150 {lab=vss}
C {lab_pin.sym} 1060 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 -200 0 0 {name=C3 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 1220 -230 1220 -250 {lab=vcas}
C {lab_pin.sym} 1220 -250 0 1 {name=l9 sig_type=std_logic lab=vcas}
N 1220 -170 1220 -150 {lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 -200 0 0 {name=C4 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 1380 -230 1380 -250 {lab=vcas}
C {lab_pin.sym} 1380 -250 0 1 {name=l11 sig_type=std_logic lab=vcas}
N 1380 -170 1380 -150 {lab=vss}
C {lab_pin.sym} 1380 -150 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1540 -200 0 0 {name=C5 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 1540 -230 1540 -250 {lab=vcas}
C {lab_pin.sym} 1540 -250 0 1 {name=l13 sig_type=std_logic lab=vcas}
N 1540 -170 1540 -150 {lab=vss}
C {lab_pin.sym} 1540 -150 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=C6 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 1700 -230 1700 -250 {lab=vcas}
C {lab_pin.sym} 1700 -250 0 1 {name=l15 sig_type=std_logic lab=vcas}
N 1700 -170 1700 -150 {lab=vss}
C {lab_pin.sym} 1700 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1860 -200 0 0 {name=C7 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 1860 -230 1860 -250 {lab=vcas}
C {lab_pin.sym} 1860 -250 0 1 {name=l17 sig_type=std_logic lab=vcas}
N 1860 -170 1860 -150 {lab=vss}
C {lab_pin.sym} 1860 -150 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2020 -200 0 0 {name=C8 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 2020 -230 2020 -250 {lab=vcas}
C {lab_pin.sym} 2020 -250 0 1 {name=l19 sig_type=std_logic lab=vcas}
N 2020 -170 2020 -150 {lab=vss}
C {lab_pin.sym} 2020 -150 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2180 -200 0 0 {name=C9 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 2180 -230 2180 -250 {lab=vcas}
C {lab_pin.sym} 2180 -250 0 1 {name=l21 sig_type=std_logic lab=vcas}
N 2180 -170 2180 -150 {lab=vss}
C {lab_pin.sym} 2180 -150 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2340 -200 0 0 {name=C10 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 2340 -230 2340 -250 {lab=vcas}
C {lab_pin.sym} 2340 -250 0 1 {name=l23 sig_type=std_logic lab=vcas}
N 2340 -170 2340 -150 {lab=vss}
C {lab_pin.sym} 2340 -150 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 -200 0 0 {name=C11 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 2500 -230 2500 -250 {lab=vcas}
C {lab_pin.sym} 2500 -250 0 1 {name=l40 sig_type=std_logic lab=vcas}
N 2500 -170 2500 -150 {lab=vss}
C {lab_pin.sym} 2500 -150 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2660 -200 0 0 {name=C12 model=cap_cmim w=74.5u l=74.5u m=1 spiceprefix=X}
N 2660 -230 2660 -250 {lab=vcas}
C {lab_pin.sym} 2660 -250 0 1 {name=l42 sig_type=std_logic lab=vcas}
N 2660 -170 2660 -150 {lab=vss}
C {lab_pin.sym} 2660 -150 0 1 {name=l43 sig_type=std_logic lab=vss}
T {decoupling, 12 plates of 8.3 pF, each within the kit's 75 x 75 um MIM device
(MIM.g): a one-MSB code step moves vcas by about 0.8 mV at tt} 900 -320 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=Cw_vcas m=1 value=200f}
N 900 -30 900 -50 {lab=vcas}
C {lab_pin.sym} 900 -50 0 1 {name=l25 sig_type=std_logic lab=vcas}
N 900 30 900 50 {lab=vss}
C {lab_pin.sym} 900 50 0 1 {name=l26 sig_type=std_logic lab=vss}
T {wire estimate: vcas across the array} 940 -30 0 0 0.2 0.2 {}
