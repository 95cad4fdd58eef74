v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -70 110 -70 {}
L 4 110 -70 110 70 {}
L 4 110 70 -110 70 {}
L 4 -110 70 -110 -70 {}
T {@symname} -110 -100 0 0 0.3 0.3 {}
T {@name} -110 75 0 0 0.25 0.25 {}
B 5 127.5 -52.5 132.5 -47.5 {name=vdd dir=inout}
B 5 127.5 -32.5 132.5 -27.5 {name=vss dir=inout}
B 5 127.5 -12.5 132.5 -7.5 {name=in dir=inout}
B 5 127.5 7.5 132.5 12.5 {name=out dir=inout}
B 5 -132.5 -52.5 -127.5 -47.5 {name=hold dir=in}
B 5 -132.5 -32.5 -127.5 -27.5 {name=half dir=in}
B 5 -132.5 -12.5 -127.5 -7.5 {name=nb dir=in}
B 5 -132.5 7.5 -127.5 12.5 {name=nc dir=in}
B 5 -132.5 27.5 -127.5 32.5 {name=pb dir=in}
B 5 -132.5 47.5 -127.5 52.5 {name=pc dir=in}
L 4 130 -50 110 -50 {}
T {vdd} 105 -56 0 1 0.2 0.2 {}
L 4 130 -30 110 -30 {}
T {vss} 105 -36 0 1 0.2 0.2 {}
L 4 130 -10 110 -10 {}
T {in} 105 -16 0 1 0.2 0.2 {}
L 4 130 10 110 10 {}
T {out} 105 4 0 1 0.2 0.2 {}
L 4 -130 -50 -110 -50 {}
T {hold} -105 -56 0 0 0.2 0.2 {}
L 4 -130 -30 -110 -30 {}
T {half} -105 -36 0 0 0.2 0.2 {}
L 4 -130 -10 -110 -10 {}
T {nb} -105 -16 0 0 0.2 0.2 {}
L 4 -130 10 -110 10 {}
T {nc} -105 4 0 0 0.2 0.2 {}
L 4 -130 30 -110 30 {}
T {pb} -105 24 0 0 0.2 0.2 {}
L 4 -130 50 -110 50 {}
T {pc} -105 44 0 0 0.2 0.2 {}
