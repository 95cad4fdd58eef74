v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
T {@symname} -70 -70 0 0 0.3 0.3 {}
T {@name} -70 45 0 0 0.25 0.25 {}
B 5 87.5 -22.5 92.5 -17.5 {name=vdd dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=vss dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=d dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=strobe dir=in}
B 5 87.5 17.5 92.5 22.5 {name=q dir=out}
L 4 90 -20 70 -20 {}
T {vdd} 65 -26 0 1 0.2 0.2 {}
L 4 90 0 70 0 {}
T {vss} 65 -6 0 1 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
T {d} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {strobe} -65 -6 0 0 0.2 0.2 {}
L 4 90 20 70 20 {}
T {q} 65 14 0 1 0.2 0.2 {}
