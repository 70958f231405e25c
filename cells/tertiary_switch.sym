v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname ct=@ct"
template="name=x1 ct=0.64p"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 40 100 40 {}
L 4 -100 -80 -100 40 {}
L 4 100 -80 100 40 {}
L 4 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=t_p dir=inout}
T {t_p} 95 -66 0 1 0.2 0.2 {}
L 4 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=t_n dir=inout}
T {t_n} 95 -46 0 1 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=band_sel dir=in}
T {band_sel} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vddh dir=inout}
T {vddh} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vddl dir=inout}
T {vddl} -95 -26 0 0 0.2 0.2 {}
L 4 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vss dir=inout}
T {vss} 95 -26 0 1 0.2 0.2 {}
T {@symname} -100 45 0 0 0.25 0.25 {}
T {@name} -100 -105 0 0 0.25 0.25 {}
T {ct=@ct} -100 65 0 0 0.2 0.2 {layer=13}
