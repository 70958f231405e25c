v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nf=@nf"
template="name=x1 nf=4"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 20 100 20 {}
L 4 -100 -60 -100 20 {}
L 4 100 -60 100 20 {}
L 4 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=d dir=inout}
T {d} 95 -46 0 1 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=g dir=in}
T {g} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vcas dir=in}
T {vcas} -95 -26 0 0 0.2 0.2 {}
L 4 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vss dir=inout}
T {vss} 95 -26 0 1 0.2 0.2 {}
T {@symname} -100 25 0 0 0.25 0.25 {}
T {@name} -100 -85 0 0 0.25 0.25 {}
T {nf=@nf} -100 45 0 0 0.2 0.2 {layer=13}
