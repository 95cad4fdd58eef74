v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 85 0 0 0.25 0.25 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vdd dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vss dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=iref dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=half dir=out}
B 5 77.5 17.5 82.5 22.5 {name=nb dir=out}
B 5 77.5 37.5 82.5 42.5 {name=pb dir=out}
B 5 77.5 57.5 82.5 62.5 {name=pc dir=out}
L 4 80 -60 60 -60 {}
T {vdd} 55 -66 0 1 0.2 0.2 {}
L 4 80 -40 60 -40 {}
T {vss} 55 -46 0 1 0.2 0.2 {}
L 4 80 -20 60 -20 {}
T {iref} 55 -26 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
T {half} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {nb} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
T {pb} 55 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
T {pc} 55 54 0 1 0.2 0.2 {}
