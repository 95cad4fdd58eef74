v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbank} 0 -160 0 0 0.5 0.5 {}
T {Reference bank: unit gate lines and the half reference into stage 1} 0 -120 0 0 0.3 0.3 {}
T {four units, 1 uA} 190 70 0 0 0.25 0.25 {layer=8}
T {stacked cascode diode} 490 70 0 0 0.25 0.25 {layer=8}
T {one unit into pc diode} 790 70 0 0 0.25 0.25 {layer=8}
T {cascode} 1090 70 0 0 0.25 0.25 {layer=8}
T {cascode bias diode} 1390 70 0 0 0.25 0.25 {layer=8}
T {one unit sets PMOS unit} 190 270 0 0 0.25 0.25 {layer=8}
T {cascode} 490 270 0 0 0.25 0.25 {layer=8}
T {PMOS unit diode} 790 270 0 0 0.25 0.25 {layer=8}
T {cascode, weak inversion} 1090 270 0 0 0.25 0.25 {layer=8}
T {two units, half reference} 1390 270 0 0 0.25 0.25 {layer=8}
T {cascode} 190 470 0 0 0.25 0.25 {layer=8}
T {0.5 pF, holds nb against kicks} 490 470 0 0 0.25 0.25 {layer=8}
T {0.5 pF, holds nc} 790 470 0 0 0.25 0.25 {layer=8}
T {0.5 pF, holds pb} 1090 470 0 0 0.25 0.25 {layer=8}
T {0.5 pF, holds pc} 1390 470 0 0 0.25 0.25 {layer=8}
N 260 -30 260 -50 {lab=nb}
N 260 30 260 50 {lab=vss}
N 260 0 360 0 {lab=vss}
N 560 -30 560 -50 {lab=iref}
N 560 30 560 50 {lab=nb}
N 560 0 660 0 {lab=vss}
N 860 -30 860 -50 {lab=b2}
N 860 30 860 50 {lab=vss}
N 860 0 960 0 {lab=vss}
N 1160 -30 1160 -50 {lab=pc}
N 1160 30 1160 50 {lab=b2}
N 1160 0 1260 0 {lab=vss}
N 1460 30 1460 50 {lab=pc}
N 1460 -30 1460 -50 {lab=vdd}
N 1460 0 1560 0 {lab=vdd}
N 260 170 260 150 {lab=b3}
N 260 230 260 250 {lab=vss}
N 260 200 360 200 {lab=vss}
N 560 170 560 150 {lab=pb}
N 560 230 560 250 {lab=b3}
N 560 200 660 200 {lab=vss}
N 860 230 860 250 {lab=a3}
N 860 170 860 150 {lab=vdd}
N 860 200 960 200 {lab=vdd}
N 1160 230 1160 250 {lab=pb}
N 1160 170 1160 150 {lab=a3}
N 1160 200 1260 200 {lab=vdd}
N 1460 230 1460 250 {lab=ah}
N 1460 170 1460 150 {lab=vdd}
N 1460 200 1560 200 {lab=vdd}
N 260 430 260 450 {lab=half}
N 260 370 260 350 {lab=ah}
N 260 400 360 400 {lab=vdd}
N 540 370 540 350 {lab=nb}
N 540 430 540 450 {lab=vss}
N 840 370 840 350 {lab=iref}
N 840 430 840 450 {lab=vss}
N 1140 370 1140 350 {lab=vdd}
N 1140 430 1140 450 {lab=pb}
N 1440 370 1440 350 {lab=vdd}
N 1440 430 1440 450 {lab=pc}
C {iopin.sym} 20 0 0 0 {name=pin1 lab=vdd}
C {iopin.sym} 20 40 0 0 {name=pin2 lab=vss}
C {iopin.sym} 20 80 0 0 {name=pin3 lab=iref}
C {opin.sym} 20 120 0 0 {name=pin4 lab=half}
C {opin.sym} 20 160 0 0 {name=pin5 lab=nb}
C {opin.sym} 20 200 0 0 {name=pin6 lab=pb}
C {opin.sym} 20 240 0 0 {name=pin7 lab=pc}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=mr1
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=4u
ng=4
m=1
as=1.06p
ad=0.76p
ps=8.12u
pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -50 0 1 {name=lbl1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 0 0 0 {name=lbl2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 260 50 0 1 {name=lbl3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=lbl4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=mr2
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=1u
ng=4
m=1
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 -50 0 1 {name=lbl5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 0 0 0 {name=lbl6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 560 50 0 1 {name=lbl7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 660 0 0 1 {name=lbl8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=mp2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=4u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -50 0 1 {name=lbl9 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 0 0 0 {name=lbl10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 50 0 1 {name=lbl11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 0 0 1 {name=lbl12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=mp3
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 -50 0 1 {name=lbl13 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1120 0 0 0 {name=lbl14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1160 50 0 1 {name=lbl15 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1260 0 0 1 {name=lbl16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=mp1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=8u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 50 0 1 {name=lbl17 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1420 0 0 0 {name=lbl18 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1460 -50 0 1 {name=lbl19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 0 0 1 {name=lbl20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=mb3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=4u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 150 0 1 {name=lbl21 sig_type=std_logic lab=b3}
C {lab_pin.sym} 220 200 0 0 {name=lbl22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 260 250 0 1 {name=lbl23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=lbl24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 200 0 0 {name=mb4
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 150 0 1 {name=lbl25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 200 0 0 {name=lbl26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 560 250 0 1 {name=lbl27 sig_type=std_logic lab=b3}
C {lab_pin.sym} 660 200 0 1 {name=lbl28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=mb1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=4u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 250 0 1 {name=lbl29 sig_type=std_logic lab=a3}
C {lab_pin.sym} 820 200 0 0 {name=lbl30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 150 0 1 {name=lbl31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 200 0 1 {name=lbl32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 200 0 0 {name=mb2
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 250 0 1 {name=lbl33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 200 0 0 {name=lbl34 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1160 150 0 1 {name=lbl35 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1260 200 0 1 {name=lbl36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=mh1
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=4u
ng=2
m=1
as=0.68p
ad=0.38p
ps=5.36u
pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 250 0 1 {name=lbl37 sig_type=std_logic lab=ah}
C {lab_pin.sym} 1420 200 0 0 {name=lbl38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1460 150 0 1 {name=lbl39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 200 0 1 {name=lbl40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=mh2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 450 0 1 {name=lbl41 sig_type=std_logic lab=half}
C {lab_pin.sym} 220 400 0 0 {name=lbl42 sig_type=std_logic lab=pc}
C {lab_pin.sym} 260 350 0 1 {name=lbl43 sig_type=std_logic lab=ah}
C {lab_pin.sym} 360 400 0 1 {name=lbl44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 540 400 0 0 {name=cnb
model=cap_cmim
spiceprefix=X
w=1.8e-05
l=1.8e-05
m=1}
C {lab_pin.sym} 540 350 0 1 {name=lbl45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 450 0 1 {name=lbl46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=cnc
model=cap_cmim
spiceprefix=X
w=1.8e-05
l=1.8e-05
m=1}
C {lab_pin.sym} 840 350 0 1 {name=lbl47 sig_type=std_logic lab=iref}
C {lab_pin.sym} 840 450 0 1 {name=lbl48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 400 0 0 {name=cpb
model=cap_cmim
spiceprefix=X
w=1.8e-05
l=1.8e-05
m=1}
C {lab_pin.sym} 1140 350 0 1 {name=lbl49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 450 0 1 {name=lbl50 sig_type=std_logic lab=pb}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=cpc
model=cap_cmim
spiceprefix=X
w=1.8e-05
l=1.8e-05
m=1}
C {lab_pin.sym} 1440 350 0 1 {name=lbl51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 450 0 1 {name=lbl52 sig_type=std_logic lab=pc}
