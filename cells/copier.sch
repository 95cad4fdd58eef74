v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copier} 0 -160 0 0 0.5 0.5 {}
T {Cascoded current copier, cap_cmim hold, replica diode for the input in hold} 0 -120 0 0 0.3 0.3 {}
T {sharp sample edge} 180 70 0 0 0.25 0.25 {layer=8}
T {sharp sample edge} 540 70 0 0 0.25 0.25 {layer=8}
T {slow, lags sample edge} 900 70 0 0 0.25 0.25 {layer=8}
T {slow, lags sample edge} 1260 70 0 0 0.25 0.25 {layer=8}
T {minimum inverter} 1620 70 0 0 0.25 0.25 {layer=8}
T {minimum inverter} 1980 70 0 0 0.25 0.25 {layer=8}
T {gm near 15 uS} 2340 70 0 0 0.25 0.25 {layer=8}
T {low Vgs, high gain} 180 270 0 0 0.25 0.25 {layer=8}
T {218 fF hold} 540 270 0 0 0.25 0.25 {layer=8}
T {small channel charge} 900 270 0 0 0.25 0.25 {layer=8}
T {half-size dummy} 1260 270 0 0 0.25 0.25 {layer=8}
T {three units, 0.75 uA} 1620 270 0 0 0.25 0.25 {layer=8}
T {cascode per unit} 1980 270 0 0 0.25 0.25 {layer=8}
T {one unit, 0.25 uA} 2340 270 0 0 0.25 0.25 {layer=8}
T {cascode per unit} 180 470 0 0 0.25 0.25 {layer=8}
T {low Vgs over code range} 540 470 0 0 0.25 0.25 {layer=8}
T {conducts at 1.08 V} 900 470 0 0 0.25 0.25 {layer=8}
T {conducts at 1.32 V} 1260 470 0 0 0.25 0.25 {layer=8}
T {low leakage} 1620 470 0 0 0.25 0.25 {layer=8}
T {low leakage} 1980 470 0 0 0.25 0.25 {layer=8}
T {near tracking voltage} 2340 470 0 0 0.25 0.25 {layer=8}
T {one unit, 0.25 uA} 180 670 0 0 0.25 0.25 {layer=8}
T {cascode per unit} 540 670 0 0 0.25 0.25 {layer=8}
T {cascode current density} 900 670 0 0 0.25 0.25 {layer=8}
T {sets memory drain} 1260 670 0 0 0.25 0.25 {layer=8}
T {one unit, 0.25 uA} 1620 670 0 0 0.25 0.25 {layer=8}
T {cascode per unit} 1980 670 0 0 0.25 0.25 {layer=8}
T {output cascode density} 2340 670 0 0 0.25 0.25 {layer=8}
T {sets hold drain level} 180 870 0 0 0.25 0.25 {layer=8}
N 320 30 320 50 {lab=sample}
N 320 -30 320 -50 {lab=vdd}
N 320 0 420 0 {lab=vdd}
N 680 -30 680 -50 {lab=sample}
N 680 30 680 50 {lab=vss}
N 680 0 780 0 {lab=vss}
N 1040 30 1040 50 {lab=hold_late}
N 1040 -30 1040 -50 {lab=vdd}
N 1040 0 1140 0 {lab=vdd}
N 1400 -30 1400 -50 {lab=hold_late}
N 1400 30 1400 50 {lab=vss}
N 1400 0 1500 0 {lab=vss}
N 1760 30 1760 50 {lab=track_late}
N 1760 -30 1760 -50 {lab=vdd}
N 1760 0 1860 0 {lab=vdd}
N 2120 -30 2120 -50 {lab=track_late}
N 2120 30 2120 50 {lab=vss}
N 2120 0 2220 0 {lab=vss}
N 2480 -30 2480 -50 {lab=memdrain}
N 2480 30 2480 50 {lab=vss}
N 2480 0 2580 0 {lab=vss}
N 320 170 320 150 {lab=sum}
N 320 230 320 250 {lab=memdrain}
N 320 200 420 200 {lab=vss}
N 660 170 660 150 {lab=g}
N 660 230 660 250 {lab=vss}
N 1040 170 1040 150 {lab=sum}
N 1040 230 1040 250 {lab=g}
N 1040 200 1140 200 {lab=vss}
N 1400 170 1400 150 {lab=g}
N 1400 230 1400 250 {lab=g}
N 1400 200 1500 200 {lab=vss}
N 1760 230 1760 250 {lab=stdsrc}
N 1760 170 1760 150 {lab=vdd}
N 1760 200 1860 200 {lab=vdd}
N 2120 230 2120 250 {lab=sum}
N 2120 170 2120 150 {lab=stdsrc}
N 2120 200 2220 200 {lab=vdd}
N 2480 230 2480 250 {lab=floorsrc}
N 2480 170 2480 150 {lab=vdd}
N 2480 200 2580 200 {lab=vdd}
N 320 430 320 450 {lab=outcas}
N 320 370 320 350 {lab=floorsrc}
N 320 400 420 400 {lab=vdd}
N 680 370 680 350 {lab=outcas}
N 680 430 680 450 {lab=sum}
N 680 400 780 400 {lab=vss}
N 1040 370 1040 350 {lab=outcas}
N 1040 430 1040 450 {lab=out}
N 1040 400 1140 400 {lab=vss}
N 1400 430 1400 450 {lab=outcas}
N 1400 370 1400 350 {lab=out}
N 1400 400 1500 400 {lab=vdd}
N 1760 370 1760 350 {lab=in}
N 1760 430 1760 450 {lab=sum}
N 1760 400 1860 400 {lab=vss}
N 2120 370 2120 350 {lab=in}
N 2120 430 2120 450 {lab=replica}
N 2120 400 2220 400 {lab=vss}
N 2480 370 2480 350 {lab=replica}
N 2480 430 2480 450 {lab=vss}
N 2480 400 2580 400 {lab=vss}
N 320 630 320 650 {lab=cassrc}
N 320 570 320 550 {lab=vdd}
N 320 600 420 600 {lab=vdd}
N 680 630 680 650 {lab=casbias}
N 680 570 680 550 {lab=cassrc}
N 680 600 780 600 {lab=vdd}
N 1040 570 1040 550 {lab=casbias}
N 1040 630 1040 650 {lab=casfoot}
N 1040 600 1140 600 {lab=vss}
N 1400 570 1400 550 {lab=casfoot}
N 1400 630 1400 650 {lab=vss}
N 1400 600 1500 600 {lab=vss}
N 1760 630 1760 650 {lab=outsrc}
N 1760 570 1760 550 {lab=vdd}
N 1760 600 1860 600 {lab=vdd}
N 2120 630 2120 650 {lab=outbias}
N 2120 570 2120 550 {lab=outsrc}
N 2120 600 2220 600 {lab=vdd}
N 2480 570 2480 550 {lab=outbias}
N 2480 630 2480 650 {lab=outfoot}
N 2480 600 2580 600 {lab=vss}
N 320 770 320 750 {lab=outfoot}
N 320 830 320 850 {lab=vss}
N 320 800 420 800 {lab=vss}
C {iopin.sym} 20 0 0 0 {name=pin1 lab=vdd}
C {iopin.sym} 20 40 0 0 {name=pin2 lab=vss}
C {iopin.sym} 20 80 0 0 {name=pin3 lab=in}
C {iopin.sym} 20 120 0 0 {name=pin4 lab=out}
C {ipin.sym} 20 160 0 0 {name=pin5 lab=hold}
C {ipin.sym} 20 200 0 0 {name=pin6 lab=nb}
C {ipin.sym} 20 240 0 0 {name=pin7 lab=nc}
C {ipin.sym} 20 280 0 0 {name=pin8 lab=pb}
C {ipin.sym} 20 320 0 0 {name=pin9 lab=pc}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=inv1p
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 50 0 1 {name=lbl1 sig_type=std_logic lab=sample}
C {lab_pin.sym} 280 0 0 0 {name=lbl2 sig_type=std_logic lab=hold}
C {lab_pin.sym} 320 -50 0 1 {name=lbl3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=lbl4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=inv1n
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 -50 0 1 {name=lbl5 sig_type=std_logic lab=sample}
C {lab_pin.sym} 640 0 0 0 {name=lbl6 sig_type=std_logic lab=hold}
C {lab_pin.sym} 680 50 0 1 {name=lbl7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=lbl8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=inv2p
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.5u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1040 50 0 1 {name=lbl9 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1000 0 0 0 {name=lbl10 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1040 -50 0 1 {name=lbl11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=lbl12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=inv2n
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.5u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 -50 0 1 {name=lbl13 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1360 0 0 0 {name=lbl14 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1400 50 0 1 {name=lbl15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 1 {name=lbl16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 0 {name=inv3p
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 50 0 1 {name=lbl17 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1720 0 0 0 {name=lbl18 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1760 -50 0 1 {name=lbl19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 0 0 1 {name=lbl20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=inv3n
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
C {lab_pin.sym} 2120 -50 0 1 {name=lbl21 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 2080 0 0 0 {name=lbl22 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 2120 50 0 1 {name=lbl23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=lbl24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 0 0 0 {name=mem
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
C {lab_pin.sym} 2480 -50 0 1 {name=lbl25 sig_type=std_logic lab=memdrain}
C {lab_pin.sym} 2440 0 0 0 {name=lbl26 sig_type=std_logic lab=g}
C {lab_pin.sym} 2480 50 0 1 {name=lbl27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 0 0 1 {name=lbl28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=cas
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=2u
ng=4
m=1
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 150 0 1 {name=lbl29 sig_type=std_logic lab=sum}
C {lab_pin.sym} 280 200 0 0 {name=lbl30 sig_type=std_logic lab=casbias}
C {lab_pin.sym} 320 250 0 1 {name=lbl31 sig_type=std_logic lab=memdrain}
C {lab_pin.sym} 420 200 0 1 {name=lbl32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 660 200 0 0 {name=cap
model=cap_cmim
spiceprefix=X
w=1.2e-05
l=1.2e-05
m=1}
C {lab_pin.sym} 660 150 0 1 {name=lbl33 sig_type=std_logic lab=g}
C {lab_pin.sym} 660 250 0 1 {name=lbl34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=sample
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1040 150 0 1 {name=lbl35 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1000 200 0 0 {name=lbl36 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1040 250 0 1 {name=lbl37 sig_type=std_logic lab=g}
C {lab_pin.sym} 1140 200 0 1 {name=lbl38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 200 0 0 {name=dummy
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
C {lab_pin.sym} 1400 150 0 1 {name=lbl39 sig_type=std_logic lab=g}
C {lab_pin.sym} 1360 200 0 0 {name=lbl40 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1400 250 0 1 {name=lbl41 sig_type=std_logic lab=g}
C {lab_pin.sym} 1500 200 0 1 {name=lbl42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 200 0 0 {name=std
model=sg13_lv_pmos
spiceprefix=X
w=3u
l=4u
ng=3
m=1
as=0.72p
ad=0.72p
ps=5.44u
pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 250 0 1 {name=lbl43 sig_type=std_logic lab=stdsrc}
C {lab_pin.sym} 1720 200 0 0 {name=lbl44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1760 150 0 1 {name=lbl45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 200 0 1 {name=lbl46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=stdcas
model=sg13_lv_pmos
spiceprefix=X
w=6u
l=0.5u
ng=3
m=1
as=1.44p
ad=1.44p
ps=9.44u
pd=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 250 0 1 {name=lbl47 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2080 200 0 0 {name=lbl48 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2120 150 0 1 {name=lbl49 sig_type=std_logic lab=stdsrc}
C {lab_pin.sym} 2220 200 0 1 {name=lbl50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 200 0 0 {name=floor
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
C {lab_pin.sym} 2480 250 0 1 {name=lbl51 sig_type=std_logic lab=floorsrc}
C {lab_pin.sym} 2440 200 0 0 {name=lbl52 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2480 150 0 1 {name=lbl53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 200 0 1 {name=lbl54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=floorcas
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
C {lab_pin.sym} 320 450 0 1 {name=lbl55 sig_type=std_logic lab=outcas}
C {lab_pin.sym} 280 400 0 0 {name=lbl56 sig_type=std_logic lab=pc}
C {lab_pin.sym} 320 350 0 1 {name=lbl57 sig_type=std_logic lab=floorsrc}
C {lab_pin.sym} 420 400 0 1 {name=lbl58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=outcas
model=sg13_lv_nmos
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
C {lab_pin.sym} 680 350 0 1 {name=lbl59 sig_type=std_logic lab=outcas}
C {lab_pin.sym} 640 400 0 0 {name=lbl60 sig_type=std_logic lab=outbias}
C {lab_pin.sym} 680 450 0 1 {name=lbl61 sig_type=std_logic lab=sum}
C {lab_pin.sym} 780 400 0 1 {name=lbl62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=outn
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
C {lab_pin.sym} 1040 350 0 1 {name=lbl63 sig_type=std_logic lab=outcas}
C {lab_pin.sym} 1000 400 0 0 {name=lbl64 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1040 450 0 1 {name=lbl65 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 400 0 1 {name=lbl66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 400 0 0 {name=outp
model=sg13_lv_pmos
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
C {lab_pin.sym} 1400 450 0 1 {name=lbl67 sig_type=std_logic lab=outcas}
C {lab_pin.sym} 1360 400 0 0 {name=lbl68 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1400 350 0 1 {name=lbl69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 400 0 1 {name=lbl70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 400 0 0 {name=track
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 350 0 1 {name=lbl71 sig_type=std_logic lab=in}
C {lab_pin.sym} 1720 400 0 0 {name=lbl72 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1760 450 0 1 {name=lbl73 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1860 400 0 1 {name=lbl74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=inswitch
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 350 0 1 {name=lbl75 sig_type=std_logic lab=in}
C {lab_pin.sym} 2080 400 0 0 {name=lbl76 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 2120 450 0 1 {name=lbl77 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2220 400 0 1 {name=lbl78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 400 0 0 {name=replica
model=sg13_lv_nmos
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
C {lab_pin.sym} 2480 350 0 1 {name=lbl79 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2440 400 0 0 {name=lbl80 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2480 450 0 1 {name=lbl81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 400 0 1 {name=lbl82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=casunit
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
C {lab_pin.sym} 320 650 0 1 {name=lbl83 sig_type=std_logic lab=cassrc}
C {lab_pin.sym} 280 600 0 0 {name=lbl84 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 550 0 1 {name=lbl85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=lbl86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=casunitcas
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
C {lab_pin.sym} 680 650 0 1 {name=lbl87 sig_type=std_logic lab=casbias}
C {lab_pin.sym} 640 600 0 0 {name=lbl88 sig_type=std_logic lab=pc}
C {lab_pin.sym} 680 550 0 1 {name=lbl89 sig_type=std_logic lab=cassrc}
C {lab_pin.sym} 780 600 0 1 {name=lbl90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 600 0 0 {name=casreplica
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1040 550 0 1 {name=lbl91 sig_type=std_logic lab=casbias}
C {lab_pin.sym} 1000 600 0 0 {name=lbl92 sig_type=std_logic lab=casbias}
C {lab_pin.sym} 1040 650 0 1 {name=lbl93 sig_type=std_logic lab=casfoot}
C {lab_pin.sym} 1140 600 0 1 {name=lbl94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 600 0 0 {name=casfoot
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 550 0 1 {name=lbl95 sig_type=std_logic lab=casfoot}
C {lab_pin.sym} 1360 600 0 0 {name=lbl96 sig_type=std_logic lab=casfoot}
C {lab_pin.sym} 1400 650 0 1 {name=lbl97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 600 0 1 {name=lbl98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 600 0 0 {name=outunit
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
C {lab_pin.sym} 1760 650 0 1 {name=lbl99 sig_type=std_logic lab=outsrc}
C {lab_pin.sym} 1720 600 0 0 {name=lbl100 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1760 550 0 1 {name=lbl101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 600 0 1 {name=lbl102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=outunitcas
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
C {lab_pin.sym} 2120 650 0 1 {name=lbl103 sig_type=std_logic lab=outbias}
C {lab_pin.sym} 2080 600 0 0 {name=lbl104 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2120 550 0 1 {name=lbl105 sig_type=std_logic lab=outsrc}
C {lab_pin.sym} 2220 600 0 1 {name=lbl106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 600 0 0 {name=outreplica
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2480 550 0 1 {name=lbl107 sig_type=std_logic lab=outbias}
C {lab_pin.sym} 2440 600 0 0 {name=lbl108 sig_type=std_logic lab=outbias}
C {lab_pin.sym} 2480 650 0 1 {name=lbl109 sig_type=std_logic lab=outfoot}
C {lab_pin.sym} 2580 600 0 1 {name=lbl110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=outfoot
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=12u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 750 0 1 {name=lbl111 sig_type=std_logic lab=outfoot}
C {lab_pin.sym} 280 800 0 0 {name=lbl112 sig_type=std_logic lab=outfoot}
C {lab_pin.sym} 320 850 0 1 {name=lbl113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=lbl114 sig_type=std_logic lab=vss}
