v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -40 110 -40 {}
L 4 110 -40 110 40 {}
L 4 110 40 -110 40 {}
L 4 -110 40 -110 -40 {}
T {@symname} -110 -70 0 0 0.3 0.3 {}
T {@name} -110 45 0 0 0.25 0.25 {}
B 5 127.5 -22.5 132.5 -17.5 {name=vdd dir=inout}
B 5 127.5 -2.5 132.5 2.5 {name=vss dir=inout}
B 5 -132.5 -22.5 -127.5 -17.5 {name=d dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=strobe dir=in}
B 5 127.5 17.5 132.5 22.5 {name=q dir=out}
L 4 130 -20 110 -20 {}
T {vdd} 105 -26 0 1 0.2 0.2 {}
L 4 130 0 110 0 {}
T {vss} 105 -6 0 1 0.2 0.2 {}
L 4 -130 -20 -110 -20 {}
T {d} -105 -26 0 0 0.2 0.2 {}
L 4 -130 0 -110 0 {}
T {strobe} -105 -6 0 0 0.2 0.2 {}
L 4 130 20 110 20 {}
T {q} 105 14 0 1 0.2 0.2 {}
