v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitlatch} 0 -200 0 0 0.5 0.5 {}
T {Static latch, open while strobe is high, with strobe_b made inside.} 0 -160 0 0 0.3 0.3 {}
T {Each column is one P/N pair. From the left: strobe inverter, clocked input inverter (two columns),} 0 -140 0 0 0.3 0.3 {}
T {forward inverter, clocked keeper (two columns) and the q buffer for the column line.} 0 -120 0 0 0.3 0.3 {}
T {min size, inverts strobe} 200 70 0 0 0.25 0.25 {layer=8}
T {min size, light d load} 540 70 0 0 0.25 0.25 {layer=8}
T {min size, strobe gate} 880 70 0 0 0.25 0.25 {layer=8}
T {min size, static} 1220 70 0 0 0.25 0.25 {layer=8}
T {min size, clocked keeper} 1560 70 0 0 0.25 0.25 {layer=8}
T {min size, clocked keeper} 1900 70 0 0 0.25 0.25 {layer=8}
T {drives 200 fF column} 2240 70 0 0 0.25 0.25 {layer=8}
T {min size, inverts strobe} 200 270 0 0 0.25 0.25 {layer=8}
T {min size, light d load} 540 270 0 0 0.25 0.25 {layer=8}
T {min size, strobe gate} 880 270 0 0 0.25 0.25 {layer=8}
T {min size, static} 1220 270 0 0 0.25 0.25 {layer=8}
T {min size, clocked keeper} 1560 270 0 0 0.25 0.25 {layer=8}
T {min size, clocked keeper} 1900 270 0 0 0.25 0.25 {layer=8}
T {drives 200 fF column} 2240 270 0 0 0.25 0.25 {layer=8}
N 320 30 320 50 {lab=strobe_b}
N 320 -30 320 -50 {lab=vdd}
N 320 0 420 0 {lab=vdd}
N 660 30 660 50 {lab=in_p}
N 660 -30 660 -50 {lab=vdd}
N 660 0 760 0 {lab=vdd}
N 1000 30 1000 50 {lab=store_b}
N 1000 -30 1000 -50 {lab=in_p}
N 1000 0 1100 0 {lab=vdd}
N 1340 30 1340 50 {lab=store}
N 1340 -30 1340 -50 {lab=vdd}
N 1340 0 1440 0 {lab=vdd}
N 1680 30 1680 50 {lab=keep_p}
N 1680 -30 1680 -50 {lab=vdd}
N 1680 0 1780 0 {lab=vdd}
N 2020 30 2020 50 {lab=store_b}
N 2020 -30 2020 -50 {lab=keep_p}
N 2020 0 2120 0 {lab=vdd}
N 2360 30 2360 50 {lab=q}
N 2360 -30 2360 -50 {lab=vdd}
N 2360 0 2460 0 {lab=vdd}
N 320 170 320 150 {lab=strobe_b}
N 320 230 320 250 {lab=vss}
N 320 200 420 200 {lab=vss}
N 660 170 660 150 {lab=in_n}
N 660 230 660 250 {lab=vss}
N 660 200 760 200 {lab=vss}
N 1000 170 1000 150 {lab=store_b}
N 1000 230 1000 250 {lab=in_n}
N 1000 200 1100 200 {lab=vss}
N 1340 170 1340 150 {lab=store}
N 1340 230 1340 250 {lab=vss}
N 1340 200 1440 200 {lab=vss}
N 1680 170 1680 150 {lab=keep_n}
N 1680 230 1680 250 {lab=vss}
N 1680 200 1780 200 {lab=vss}
N 2020 170 2020 150 {lab=store_b}
N 2020 230 2020 250 {lab=keep_n}
N 2020 200 2120 200 {lab=vss}
N 2360 170 2360 150 {lab=q}
N 2360 230 2360 250 {lab=vss}
N 2360 200 2460 200 {lab=vss}
C {iopin.sym} 20 0 0 0 {name=pin1 lab=vdd}
C {iopin.sym} 20 40 0 0 {name=pin2 lab=vss}
C {ipin.sym} 20 80 0 0 {name=pin3 lab=d}
C {ipin.sym} 20 120 0 0 {name=pin4 lab=strobe}
C {opin.sym} 20 160 0 0 {name=pin5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MSP
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 50 0 1 {name=lbl1 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 280 0 0 0 {name=lbl2 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 320 -50 0 1 {name=lbl3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=lbl4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MIP1
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 50 0 1 {name=lbl5 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 620 0 0 0 {name=lbl6 sig_type=std_logic lab=d}
C {lab_pin.sym} 660 -50 0 1 {name=lbl7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 1 {name=lbl8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MIP2
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 50 0 1 {name=lbl9 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 960 0 0 0 {name=lbl10 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1000 -50 0 1 {name=lbl11 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1100 0 0 1 {name=lbl12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MFP
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 50 0 1 {name=lbl13 sig_type=std_logic lab=store}
C {lab_pin.sym} 1300 0 0 0 {name=lbl14 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1340 -50 0 1 {name=lbl15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 0 0 1 {name=lbl16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=MKP1
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 50 0 1 {name=lbl17 sig_type=std_logic lab=keep_p}
C {lab_pin.sym} 1640 0 0 0 {name=lbl18 sig_type=std_logic lab=store}
C {lab_pin.sym} 1680 -50 0 1 {name=lbl19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=lbl20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MKP2
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 50 0 1 {name=lbl21 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1980 0 0 0 {name=lbl22 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2020 -50 0 1 {name=lbl23 sig_type=std_logic lab=keep_p}
C {lab_pin.sym} 2120 0 0 1 {name=lbl24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 0 {name=MOP
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2360 50 0 1 {name=lbl25 sig_type=std_logic lab=q}
C {lab_pin.sym} 2320 0 0 0 {name=lbl26 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 2360 -50 0 1 {name=lbl27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 0 0 1 {name=lbl28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MSN
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 150 0 1 {name=lbl29 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 280 200 0 0 {name=lbl30 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 320 250 0 1 {name=lbl31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=lbl32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MIN1
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 150 0 1 {name=lbl33 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 620 200 0 0 {name=lbl34 sig_type=std_logic lab=d}
C {lab_pin.sym} 660 250 0 1 {name=lbl35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 200 0 1 {name=lbl36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MIN2
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 150 0 1 {name=lbl37 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 960 200 0 0 {name=lbl38 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1000 250 0 1 {name=lbl39 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1100 200 0 1 {name=lbl40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 0 {name=MFN
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 150 0 1 {name=lbl41 sig_type=std_logic lab=store}
C {lab_pin.sym} 1300 200 0 0 {name=lbl42 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1340 250 0 1 {name=lbl43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 200 0 1 {name=lbl44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 200 0 0 {name=MKN1
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 150 0 1 {name=lbl45 sig_type=std_logic lab=keep_n}
C {lab_pin.sym} 1640 200 0 0 {name=lbl46 sig_type=std_logic lab=store}
C {lab_pin.sym} 1680 250 0 1 {name=lbl47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 1 {name=lbl48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MKN2
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 150 0 1 {name=lbl49 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1980 200 0 0 {name=lbl50 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 2020 250 0 1 {name=lbl51 sig_type=std_logic lab=keep_n}
C {lab_pin.sym} 2120 200 0 1 {name=lbl52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 200 0 0 {name=MON
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2360 150 0 1 {name=lbl53 sig_type=std_logic lab=q}
C {lab_pin.sym} 2320 200 0 0 {name=lbl54 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 2360 250 0 1 {name=lbl55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 200 0 1 {name=lbl56 sig_type=std_logic lab=vss}
