v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.25 0.25 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=in dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=out dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=hold dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=nb dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=nc dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=pb dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=pc dir=in}
L 4 80 -40 60 -40 {}
T {vdd} 55 -46 0 1 0.2 0.2 {}
L 4 80 -20 60 -20 {}
T {vss} 55 -26 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
T {in} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {out} 55 14 0 1 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {hold} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {nb} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {nc} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {pb} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {pc} -55 34 0 0 0.2 0.2 {}
