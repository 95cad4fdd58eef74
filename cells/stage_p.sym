v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -100 110 -100 {}
L 4 110 -100 110 100 {}
L 4 110 100 -110 100 {}
L 4 -110 100 -110 -100 {}
T {@symname} -110 -130 0 0 0.3 0.3 {}
T {@name} -110 105 0 0 0.25 0.25 {}
B 5 127.5 -82.5 132.5 -77.5 {name=vdd dir=inout}
B 5 127.5 -62.5 132.5 -57.5 {name=vss dir=inout}
B 5 127.5 -42.5 132.5 -37.5 {name=in dir=inout}
B 5 127.5 -22.5 132.5 -17.5 {name=out dir=inout}
B 5 127.5 -2.5 132.5 2.5 {name=dump dir=inout}
B 5 127.5 17.5 132.5 22.5 {name=p dir=out}
B 5 127.5 37.5 132.5 42.5 {name=n dir=out}
B 5 127.5 57.5 132.5 62.5 {name=slow dir=out}
B 5 -132.5 -82.5 -127.5 -77.5 {name=release_in dir=in}
B 5 127.5 77.5 132.5 82.5 {name=release_out dir=out}
B 5 -132.5 -62.5 -127.5 -57.5 {name=nb dir=in}
B 5 -132.5 -42.5 -127.5 -37.5 {name=nc dir=in}
B 5 -132.5 -22.5 -127.5 -17.5 {name=pb dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=pc dir=in}
L 4 130 -80 110 -80 {}
T {vdd} 105 -86 0 1 0.2 0.2 {}
L 4 130 -60 110 -60 {}
T {vss} 105 -66 0 1 0.2 0.2 {}
L 4 130 -40 110 -40 {}
T {in} 105 -46 0 1 0.2 0.2 {}
L 4 130 -20 110 -20 {}
T {out} 105 -26 0 1 0.2 0.2 {}
L 4 130 0 110 0 {}
T {dump} 105 -6 0 1 0.2 0.2 {}
L 4 130 20 110 20 {}
T {p} 105 14 0 1 0.2 0.2 {}
L 4 130 40 110 40 {}
T {n} 105 34 0 1 0.2 0.2 {}
L 4 130 60 110 60 {}
T {slow} 105 54 0 1 0.2 0.2 {}
L 4 -130 -80 -110 -80 {}
T {release_in} -105 -86 0 0 0.2 0.2 {}
L 4 130 80 110 80 {}
T {release_out} 105 74 0 1 0.2 0.2 {}
L 4 -130 -60 -110 -60 {}
T {nb} -105 -66 0 0 0.2 0.2 {}
L 4 -130 -40 -110 -40 {}
T {nc} -105 -46 0 0 0.2 0.2 {}
L 4 -130 -20 -110 -20 {}
T {pb} -105 -26 0 0 0.2 0.2 {}
L 4 -130 0 -110 0 {}
T {pc} -105 -6 0 0 0.2 0.2 {}
