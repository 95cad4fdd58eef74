v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage_n} 0 -160 0 0 0.5 0.5 {}
T {Algorithmic stage with an NMOS x2 mirror and a Traff comparator} 0 -120 0 0 0.3 0.3 {}
T {input unit} 260 70 0 0 0.25 0.25 {layer=8}
T {stacked cascode} 620 70 0 0 0.25 0.25 {layer=8}
T {comparator copy unit} 980 70 0 0 0.25 0.25 {layer=8}
T {comparator copy unit} 1340 70 0 0 0.25 0.25 {layer=8}
T {cascode} 1700 70 0 0 0.25 0.25 {layer=8}
T {residue copy unit} 2060 70 0 0 0.25 0.25 {layer=8}
T {residue copy unit} 2420 70 0 0 0.25 0.25 {layer=8}
T {cascode} 2780 70 0 0 0.25 0.25 {layer=8}
T {Ib, three units} 3140 70 0 0 0.25 0.25 {layer=8}
T {cascode} 3500 70 0 0 0.25 0.25 {layer=8}
T {2 Ib, six units} 3860 70 0 0 0.25 0.25 {layer=8}
T {cascode} 260 270 0 0 0.25 0.25 {layer=8}
T {2 Ib, six units} 620 270 0 0 0.25 0.25 {layer=8}
T {cascode} 980 270 0 0 0.25 0.25 {layer=8}
T {Iref/2 sink, two units} 1340 270 0 0 0.25 0.25 {layer=8}
T {cascode} 1700 270 0 0 0.25 0.25 {layer=8}
T {Iref/2 source, two units} 2060 270 0 0 0.25 0.25 {layer=8}
T {cascode} 2420 270 0 0 0.25 0.25 {layer=8}
T {standing 1.25 uA} 2780 270 0 0 0.25 0.25 {layer=8}
T {cascode} 3140 270 0 0 0.25 0.25 {layer=8}
T {replica diode, two units} 3500 270 0 0 0.25 0.25 {layer=8}
T {cascode} 3860 270 0 0 0.25 0.25 {layer=8}
T {switch} 260 470 0 0 0.25 0.25 {layer=8}
T {switch} 620 470 0 0 0.25 0.25 {layer=8}
T {switch} 980 470 0 0 0.25 0.25 {layer=8}
T {switch} 1340 470 0 0 0.25 0.25 {layer=8}
T {switch} 1700 470 0 0 0.25 0.25 {layer=8}
T {switch} 2060 470 0 0 0.25 0.25 {layer=8}
T {switch} 2420 470 0 0 0.25 0.25 {layer=8}
T {switch} 2780 470 0 0 0.25 0.25 {layer=8}
T {switch} 3140 470 0 0 0.25 0.25 {layer=8}
T {switch} 3500 470 0 0 0.25 0.25 {layer=8}
T {switch} 3860 470 0 0 0.25 0.25 {layer=8}
T {switch} 260 670 0 0 0.25 0.25 {layer=8}
T {amplifier, low current} 620 670 0 0 0.25 0.25 {layer=8}
T {amplifier, low current} 980 670 0 0 0.25 0.25 {layer=8}
T {follower} 1340 670 0 0 0.25 0.25 {layer=8}
T {level shift, y clears 0.7 vdd} 1700 670 0 0 0.25 0.25 {layer=8}
T {follower} 2060 670 0 0 0.25 0.25 {layer=8}
T {balance switch} 2420 670 0 0 0.25 0.25 {layer=8}
T {balance switch} 2780 670 0 0 0.25 0.25 {layer=8}
T {weak, trip near 0.7 vdd} 3140 670 0 0 0.25 0.25 {layer=8}
T {strong} 3500 670 0 0 0.25 0.25 {layer=8}
T {strong, trip near 0.3 vdd} 3860 670 0 0 0.25 0.25 {layer=8}
T {weak} 260 870 0 0 0.25 0.25 {layer=8}
T {inverter} 620 870 0 0 0.25 0.25 {layer=8}
T {inverter} 980 870 0 0 0.25 0.25 {layer=8}
T {inverter} 1340 870 0 0 0.25 0.25 {layer=8}
T {inverter} 1700 870 0 0 0.25 0.25 {layer=8}
T {inverter} 2060 870 0 0 0.25 0.25 {layer=8}
T {inverter} 2420 870 0 0 0.25 0.25 {layer=8}
T {inverter} 2780 870 0 0 0.25 0.25 {layer=8}
T {inverter} 3140 870 0 0 0.25 0.25 {layer=8}
T {inverter} 3500 870 0 0 0.25 0.25 {layer=8}
T {inverter} 3860 870 0 0 0.25 0.25 {layer=8}
T {nor} 260 1070 0 0 0.25 0.25 {layer=8}
T {nor} 620 1070 0 0 0.25 0.25 {layer=8}
T {nor} 980 1070 0 0 0.25 0.25 {layer=8}
T {nor} 1340 1070 0 0 0.25 0.25 {layer=8}
T {inverter} 1700 1070 0 0 0.25 0.25 {layer=8}
T {inverter} 2060 1070 0 0 0.25 0.25 {layer=8}
T {drives next stage} 2420 1070 0 0 0.25 0.25 {layer=8}
T {drives next stage} 2780 1070 0 0 0.25 0.25 {layer=8}
T {precharge} 3140 1070 0 0 0.25 0.25 {layer=8}
T {start} 3500 1070 0 0 0.25 0.25 {layer=8}
T {one unit, sets delay} 3860 1070 0 0 0.25 0.25 {layer=8}
T {delay capacitor} 260 1270 0 0 0.25 0.25 {layer=8}
T {inverter} 620 1270 0 0 0.25 0.25 {layer=8}
T {inverter} 980 1270 0 0 0.25 0.25 {layer=8}
T {inverter} 1340 1270 0 0 0.25 0.25 {layer=8}
T {inverter} 1700 1270 0 0 0.25 0.25 {layer=8}
N 400 -30 400 -50 {lab=ma}
N 400 30 400 50 {lab=vss}
N 400 0 500 0 {lab=vss}
N 760 -30 760 -50 {lab=in}
N 760 30 760 50 {lab=ma}
N 760 0 860 0 {lab=vss}
N 1120 -30 1120 -50 {lab=mb}
N 1120 30 1120 50 {lab=vss}
N 1120 0 1220 0 {lab=vss}
N 1480 -30 1480 -50 {lab=mb}
N 1480 30 1480 50 {lab=vss}
N 1480 0 1580 0 {lab=vss}
N 1840 -30 1840 -50 {lab=x}
N 1840 30 1840 50 {lab=mb}
N 1840 0 1940 0 {lab=vss}
N 2200 -30 2200 -50 {lab=mc}
N 2200 30 2200 50 {lab=vss}
N 2200 0 2300 0 {lab=vss}
N 2560 -30 2560 -50 {lab=mc}
N 2560 30 2560 50 {lab=vss}
N 2560 0 2660 0 {lab=vss}
N 2920 -30 2920 -50 {lab=res}
N 2920 30 2920 50 {lab=mc}
N 2920 0 3020 0 {lab=vss}
N 3280 30 3280 50 {lab=si}
N 3280 -30 3280 -50 {lab=vdd}
N 3280 0 3380 0 {lab=vdd}
N 3640 30 3640 50 {lab=in}
N 3640 -30 3640 -50 {lab=si}
N 3640 0 3740 0 {lab=vdd}
N 4000 30 4000 50 {lab=sx}
N 4000 -30 4000 -50 {lab=vdd}
N 4000 0 4100 0 {lab=vdd}
N 400 230 400 250 {lab=x}
N 400 170 400 150 {lab=sx}
N 400 200 500 200 {lab=vdd}
N 760 230 760 250 {lab=sr}
N 760 170 760 150 {lab=vdd}
N 760 200 860 200 {lab=vdd}
N 1120 230 1120 250 {lab=res}
N 1120 170 1120 150 {lab=sr}
N 1120 200 1220 200 {lab=vdd}
N 1480 170 1480 150 {lab=hn}
N 1480 230 1480 250 {lab=vss}
N 1480 200 1580 200 {lab=vss}
N 1840 170 1840 150 {lab=rn}
N 1840 230 1840 250 {lab=hn}
N 1840 200 1940 200 {lab=vss}
N 2200 230 2200 250 {lab=hp}
N 2200 170 2200 150 {lab=vdd}
N 2200 200 2300 200 {lab=vdd}
N 2560 230 2560 250 {lab=rp}
N 2560 170 2560 150 {lab=hp}
N 2560 200 2660 200 {lab=vdd}
N 2920 170 2920 150 {lab=dn0}
N 2920 230 2920 250 {lab=vss}
N 2920 200 3020 200 {lab=vss}
N 3280 170 3280 150 {lab=dump}
N 3280 230 3280 250 {lab=dn0}
N 3280 200 3380 200 {lab=vss}
N 3640 230 3640 250 {lab=da}
N 3640 170 3640 150 {lab=vdd}
N 3640 200 3740 200 {lab=vdd}
N 4000 230 4000 250 {lab=dump}
N 4000 170 4000 150 {lab=da}
N 4000 200 4100 200 {lab=vdd}
N 400 370 400 350 {lab=rp}
N 400 430 400 450 {lab=res}
N 400 400 500 400 {lab=vss}
N 760 430 760 450 {lab=rp}
N 760 370 760 350 {lab=res}
N 760 400 860 400 {lab=vdd}
N 1120 370 1120 350 {lab=rp}
N 1120 430 1120 450 {lab=dump}
N 1120 400 1220 400 {lab=vss}
N 1480 430 1480 450 {lab=rp}
N 1480 370 1480 350 {lab=dump}
N 1480 400 1580 400 {lab=vdd}
N 1840 370 1840 350 {lab=rn}
N 1840 430 1840 450 {lab=res}
N 1840 400 1940 400 {lab=vss}
N 2200 430 2200 450 {lab=rn}
N 2200 370 2200 350 {lab=res}
N 2200 400 2300 400 {lab=vdd}
N 2560 370 2560 350 {lab=rn}
N 2560 430 2560 450 {lab=dump}
N 2560 400 2660 400 {lab=vss}
N 2920 430 2920 450 {lab=rn}
N 2920 370 2920 350 {lab=dump}
N 2920 400 3020 400 {lab=vdd}
N 3280 370 3280 350 {lab=res}
N 3280 430 3280 450 {lab=out}
N 3280 400 3380 400 {lab=vss}
N 3640 430 3640 450 {lab=res}
N 3640 370 3640 350 {lab=out}
N 3640 400 3740 400 {lab=vdd}
N 4000 370 4000 350 {lab=res}
N 4000 430 4000 450 {lab=dump}
N 4000 400 4100 400 {lab=vss}
N 400 630 400 650 {lab=res}
N 400 570 400 550 {lab=dump}
N 400 600 500 600 {lab=vdd}
N 760 570 760 550 {lab=y}
N 760 630 760 650 {lab=vss}
N 760 600 860 600 {lab=vss}
N 1120 630 1120 650 {lab=y}
N 1120 570 1120 550 {lab=vdd}
N 1120 600 1220 600 {lab=vdd}
N 1480 570 1480 550 {lab=vdd}
N 1480 630 1480 650 {lab=fs}
N 1480 600 1580 600 {lab=vss}
N 1840 570 1840 550 {lab=fs}
N 1840 630 1840 650 {lab=x}
N 1840 600 1940 600 {lab=vss}
N 2200 630 2200 650 {lab=vss}
N 2200 570 2200 550 {lab=x}
N 2200 600 2300 600 {lab=vdd}
N 2560 570 2560 550 {lab=x}
N 2560 630 2560 650 {lab=y}
N 2560 600 2660 600 {lab=vss}
N 2920 630 2920 650 {lab=x}
N 2920 570 2920 550 {lab=y}
N 2920 600 3020 600 {lab=vdd}
N 3280 570 3280 550 {lab=yhbar}
N 3280 630 3280 650 {lab=vss}
N 3280 600 3380 600 {lab=vss}
N 3640 630 3640 650 {lab=yhbar}
N 3640 570 3640 550 {lab=vdd}
N 3640 600 3740 600 {lab=vdd}
N 4000 570 4000 550 {lab=yl}
N 4000 630 4000 650 {lab=vss}
N 4000 600 4100 600 {lab=vss}
N 400 830 400 850 {lab=yl}
N 400 770 400 750 {lab=vdd}
N 400 800 500 800 {lab=vdd}
N 760 770 760 750 {lab=yh}
N 760 830 760 850 {lab=vss}
N 760 800 860 800 {lab=vss}
N 1120 830 1120 850 {lab=yh}
N 1120 770 1120 750 {lab=vdd}
N 1120 800 1220 800 {lab=vdd}
N 1480 770 1480 750 {lab=pbar}
N 1480 830 1480 850 {lab=vss}
N 1480 800 1580 800 {lab=vss}
N 1840 830 1840 850 {lab=pbar}
N 1840 770 1840 750 {lab=vdd}
N 1840 800 1940 800 {lab=vdd}
N 2200 770 2200 750 {lab=p}
N 2200 830 2200 850 {lab=vss}
N 2200 800 2300 800 {lab=vss}
N 2560 830 2560 850 {lab=p}
N 2560 770 2560 750 {lab=vdd}
N 2560 800 2660 800 {lab=vdd}
N 2920 770 2920 750 {lab=nbar}
N 2920 830 2920 850 {lab=vss}
N 2920 800 3020 800 {lab=vss}
N 3280 830 3280 850 {lab=nbar}
N 3280 770 3280 750 {lab=vdd}
N 3280 800 3380 800 {lab=vdd}
N 3640 770 3640 750 {lab=n}
N 3640 830 3640 850 {lab=vss}
N 3640 800 3740 800 {lab=vss}
N 4000 830 4000 850 {lab=n}
N 4000 770 4000 750 {lab=vdd}
N 4000 800 4100 800 {lab=vdd}
N 400 970 400 950 {lab=cbar}
N 400 1030 400 1050 {lab=vss}
N 400 1000 500 1000 {lab=vss}
N 760 970 760 950 {lab=cbar}
N 760 1030 760 1050 {lab=vss}
N 760 1000 860 1000 {lab=vss}
N 1120 1030 1120 1050 {lab=cm}
N 1120 970 1120 950 {lab=vdd}
N 1120 1000 1220 1000 {lab=vdd}
N 1480 1030 1480 1050 {lab=cbar}
N 1480 970 1480 950 {lab=cm}
N 1480 1000 1580 1000 {lab=vdd}
N 1840 970 1840 950 {lab=c}
N 1840 1030 1840 1050 {lab=vss}
N 1840 1000 1940 1000 {lab=vss}
N 2200 1030 2200 1050 {lab=c}
N 2200 970 2200 950 {lab=vdd}
N 2200 1000 2300 1000 {lab=vdd}
N 2560 970 2560 950 {lab=release_out}
N 2560 1030 2560 1050 {lab=vss}
N 2560 1000 2660 1000 {lab=vss}
N 2920 1030 2920 1050 {lab=release_out}
N 2920 970 2920 950 {lab=vdd}
N 2920 1000 3020 1000 {lab=vdd}
N 3280 1030 3280 1050 {lab=dl}
N 3280 970 3280 950 {lab=vdd}
N 3280 1000 3380 1000 {lab=vdd}
N 3640 970 3640 950 {lab=dl}
N 3640 1030 3640 1050 {lab=dn}
N 3640 1000 3740 1000 {lab=vss}
N 4000 970 4000 950 {lab=dn}
N 4000 1030 4000 1050 {lab=vss}
N 4000 1000 4100 1000 {lab=vss}
N 400 1170 400 1150 {lab=vss}
N 400 1230 400 1250 {lab=vss}
N 400 1200 500 1200 {lab=vss}
N 760 1170 760 1150 {lab=go}
N 760 1230 760 1250 {lab=vss}
N 760 1200 860 1200 {lab=vss}
N 1120 1230 1120 1250 {lab=go}
N 1120 1170 1120 1150 {lab=vdd}
N 1120 1200 1220 1200 {lab=vdd}
N 1480 1170 1480 1150 {lab=gobar}
N 1480 1230 1480 1250 {lab=vss}
N 1480 1200 1580 1200 {lab=vss}
N 1840 1230 1840 1250 {lab=gobar}
N 1840 1170 1840 1150 {lab=vdd}
N 1840 1200 1940 1200 {lab=vdd}
C {iopin.sym} 20 0 0 0 {name=pin1 lab=vdd}
C {iopin.sym} 20 40 0 0 {name=pin2 lab=vss}
C {iopin.sym} 20 80 0 0 {name=pin3 lab=in}
C {iopin.sym} 20 120 0 0 {name=pin4 lab=out}
C {iopin.sym} 20 160 0 0 {name=pin5 lab=dump}
C {opin.sym} 20 200 0 0 {name=pin6 lab=p}
C {opin.sym} 20 240 0 0 {name=pin7 lab=n}
C {ipin.sym} 20 280 0 0 {name=pin8 lab=release_in}
C {opin.sym} 20 320 0 0 {name=pin9 lab=release_out}
C {ipin.sym} 20 360 0 0 {name=pin10 lab=nb}
C {ipin.sym} 20 400 0 0 {name=pin11 lab=nc}
C {ipin.sym} 20 440 0 0 {name=pin12 lab=pb}
C {ipin.sym} 20 480 0 0 {name=pin13 lab=pc}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=ma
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
C {lab_pin.sym} 400 -50 0 1 {name=lbl1 sig_type=std_logic lab=ma}
C {lab_pin.sym} 360 0 0 0 {name=lbl2 sig_type=std_logic lab=ma}
C {lab_pin.sym} 400 50 0 1 {name=lbl3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=lbl4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=mac
model=sg13_lv_nmos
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
C {lab_pin.sym} 760 -50 0 1 {name=lbl5 sig_type=std_logic lab=in}
C {lab_pin.sym} 720 0 0 0 {name=lbl6 sig_type=std_logic lab=in}
C {lab_pin.sym} 760 50 0 1 {name=lbl7 sig_type=std_logic lab=ma}
C {lab_pin.sym} 860 0 0 1 {name=lbl8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=mb1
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
C {lab_pin.sym} 1120 -50 0 1 {name=lbl9 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1080 0 0 0 {name=lbl10 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1120 50 0 1 {name=lbl11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=lbl12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=mb2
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
C {lab_pin.sym} 1480 -50 0 1 {name=lbl13 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1440 0 0 0 {name=lbl14 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1480 50 0 1 {name=lbl15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=lbl16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=mbc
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
C {lab_pin.sym} 1840 -50 0 1 {name=lbl17 sig_type=std_logic lab=x}
C {lab_pin.sym} 1800 0 0 0 {name=lbl18 sig_type=std_logic lab=in}
C {lab_pin.sym} 1840 50 0 1 {name=lbl19 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1940 0 0 1 {name=lbl20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 0 0 0 {name=mc1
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
C {lab_pin.sym} 2200 -50 0 1 {name=lbl21 sig_type=std_logic lab=mc}
C {lab_pin.sym} 2160 0 0 0 {name=lbl22 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2200 50 0 1 {name=lbl23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 0 0 1 {name=lbl24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 0 0 0 {name=mc2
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
C {lab_pin.sym} 2560 -50 0 1 {name=lbl25 sig_type=std_logic lab=mc}
C {lab_pin.sym} 2520 0 0 0 {name=lbl26 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2560 50 0 1 {name=lbl27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 0 0 1 {name=lbl28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=mcc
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
C {lab_pin.sym} 2920 -50 0 1 {name=lbl29 sig_type=std_logic lab=res}
C {lab_pin.sym} 2880 0 0 0 {name=lbl30 sig_type=std_logic lab=in}
C {lab_pin.sym} 2920 50 0 1 {name=lbl31 sig_type=std_logic lab=mc}
C {lab_pin.sym} 3020 0 0 1 {name=lbl32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 0 0 0 {name=si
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
C {lab_pin.sym} 3280 50 0 1 {name=lbl33 sig_type=std_logic lab=si}
C {lab_pin.sym} 3240 0 0 0 {name=lbl34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3280 -50 0 1 {name=lbl35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 0 0 1 {name=lbl36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 0 0 0 {name=sic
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
C {lab_pin.sym} 3640 50 0 1 {name=lbl37 sig_type=std_logic lab=in}
C {lab_pin.sym} 3600 0 0 0 {name=lbl38 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3640 -50 0 1 {name=lbl39 sig_type=std_logic lab=si}
C {lab_pin.sym} 3740 0 0 1 {name=lbl40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 0 0 0 {name=sx
model=sg13_lv_pmos
spiceprefix=X
w=6u
l=4u
ng=6
m=1
as=1.44p
ad=1.14p
ps=10.88u
pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4000 50 0 1 {name=lbl41 sig_type=std_logic lab=sx}
C {lab_pin.sym} 3960 0 0 0 {name=lbl42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4000 -50 0 1 {name=lbl43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4100 0 0 1 {name=lbl44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 200 0 0 {name=sxc
model=sg13_lv_pmos
spiceprefix=X
w=12u
l=0.5u
ng=6
m=1
as=2.88p
ad=2.28p
ps=18.88u
pd=14.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 250 0 1 {name=lbl45 sig_type=std_logic lab=x}
C {lab_pin.sym} 360 200 0 0 {name=lbl46 sig_type=std_logic lab=pc}
C {lab_pin.sym} 400 150 0 1 {name=lbl47 sig_type=std_logic lab=sx}
C {lab_pin.sym} 500 200 0 1 {name=lbl48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=sr
model=sg13_lv_pmos
spiceprefix=X
w=6u
l=4u
ng=6
m=1
as=1.44p
ad=1.14p
ps=10.88u
pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 250 0 1 {name=lbl49 sig_type=std_logic lab=sr}
C {lab_pin.sym} 720 200 0 0 {name=lbl50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 760 150 0 1 {name=lbl51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=lbl52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=src
model=sg13_lv_pmos
spiceprefix=X
w=12u
l=0.5u
ng=6
m=1
as=2.88p
ad=2.28p
ps=18.88u
pd=14.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 250 0 1 {name=lbl53 sig_type=std_logic lab=res}
C {lab_pin.sym} 1080 200 0 0 {name=lbl54 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1120 150 0 1 {name=lbl55 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1220 200 0 1 {name=lbl56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 200 0 0 {name=hn
model=sg13_lv_nmos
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
C {lab_pin.sym} 1480 150 0 1 {name=lbl57 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1440 200 0 0 {name=lbl58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 250 0 1 {name=lbl59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=lbl60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=hnc
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=1u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 150 0 1 {name=lbl61 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1800 200 0 0 {name=lbl62 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1840 250 0 1 {name=lbl63 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1940 200 0 1 {name=lbl64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 200 0 0 {name=hp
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
C {lab_pin.sym} 2200 250 0 1 {name=lbl65 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2160 200 0 0 {name=lbl66 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2200 150 0 1 {name=lbl67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 200 0 1 {name=lbl68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 200 0 0 {name=hpc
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
C {lab_pin.sym} 2560 250 0 1 {name=lbl69 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2520 200 0 0 {name=lbl70 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2560 150 0 1 {name=lbl71 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2660 200 0 1 {name=lbl72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 200 0 0 {name=dn
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=4u
ng=5
m=1
as=1.1p
ad=1.1p
ps=8.2u
pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 150 0 1 {name=lbl73 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 2880 200 0 0 {name=lbl74 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2920 250 0 1 {name=lbl75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=lbl76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 200 0 0 {name=dnc
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=1u
ng=5
m=1
as=2.2p
ad=2.2p
ps=14.2u
pd=14.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3280 150 0 1 {name=lbl77 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3240 200 0 0 {name=lbl78 sig_type=std_logic lab=nc}
C {lab_pin.sym} 3280 250 0 1 {name=lbl79 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 3380 200 0 1 {name=lbl80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 200 0 0 {name=dm
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3640 250 0 1 {name=lbl81 sig_type=std_logic lab=da}
C {lab_pin.sym} 3600 200 0 0 {name=lbl82 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3640 150 0 1 {name=lbl83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 200 0 1 {name=lbl84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 200 0 0 {name=dmc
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
C {lab_pin.sym} 4000 250 0 1 {name=lbl85 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3960 200 0 0 {name=lbl86 sig_type=std_logic lab=pc}
C {lab_pin.sym} 4000 150 0 1 {name=lbl87 sig_type=std_logic lab=da}
C {lab_pin.sym} 4100 200 0 1 {name=lbl88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 400 0 0 {name=s1n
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
C {lab_pin.sym} 400 350 0 1 {name=lbl89 sig_type=std_logic lab=rp}
C {lab_pin.sym} 360 400 0 0 {name=lbl90 sig_type=std_logic lab=p}
C {lab_pin.sym} 400 450 0 1 {name=lbl91 sig_type=std_logic lab=res}
C {lab_pin.sym} 500 400 0 1 {name=lbl92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 400 0 0 {name=s1p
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
C {lab_pin.sym} 760 450 0 1 {name=lbl93 sig_type=std_logic lab=rp}
C {lab_pin.sym} 720 400 0 0 {name=lbl94 sig_type=std_logic lab=pbar}
C {lab_pin.sym} 760 350 0 1 {name=lbl95 sig_type=std_logic lab=res}
C {lab_pin.sym} 860 400 0 1 {name=lbl96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=s2n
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
C {lab_pin.sym} 1120 350 0 1 {name=lbl97 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1080 400 0 0 {name=lbl98 sig_type=std_logic lab=pbar}
C {lab_pin.sym} 1120 450 0 1 {name=lbl99 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1220 400 0 1 {name=lbl100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=s2p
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
C {lab_pin.sym} 1480 450 0 1 {name=lbl101 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1440 400 0 0 {name=lbl102 sig_type=std_logic lab=p}
C {lab_pin.sym} 1480 350 0 1 {name=lbl103 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1580 400 0 1 {name=lbl104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=s3n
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
C {lab_pin.sym} 1840 350 0 1 {name=lbl105 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1800 400 0 0 {name=lbl106 sig_type=std_logic lab=n}
C {lab_pin.sym} 1840 450 0 1 {name=lbl107 sig_type=std_logic lab=res}
C {lab_pin.sym} 1940 400 0 1 {name=lbl108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 400 0 0 {name=s3p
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
C {lab_pin.sym} 2200 450 0 1 {name=lbl109 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2160 400 0 0 {name=lbl110 sig_type=std_logic lab=nbar}
C {lab_pin.sym} 2200 350 0 1 {name=lbl111 sig_type=std_logic lab=res}
C {lab_pin.sym} 2300 400 0 1 {name=lbl112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 400 0 0 {name=s4n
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
C {lab_pin.sym} 2560 350 0 1 {name=lbl113 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2520 400 0 0 {name=lbl114 sig_type=std_logic lab=nbar}
C {lab_pin.sym} 2560 450 0 1 {name=lbl115 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2660 400 0 1 {name=lbl116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 400 0 0 {name=s4p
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
C {lab_pin.sym} 2920 450 0 1 {name=lbl117 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2880 400 0 0 {name=lbl118 sig_type=std_logic lab=n}
C {lab_pin.sym} 2920 350 0 1 {name=lbl119 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3020 400 0 1 {name=lbl120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 400 0 0 {name=s5n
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
C {lab_pin.sym} 3280 350 0 1 {name=lbl121 sig_type=std_logic lab=res}
C {lab_pin.sym} 3240 400 0 0 {name=lbl122 sig_type=std_logic lab=c}
C {lab_pin.sym} 3280 450 0 1 {name=lbl123 sig_type=std_logic lab=out}
C {lab_pin.sym} 3380 400 0 1 {name=lbl124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 400 0 0 {name=s5p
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
C {lab_pin.sym} 3640 450 0 1 {name=lbl125 sig_type=std_logic lab=res}
C {lab_pin.sym} 3600 400 0 0 {name=lbl126 sig_type=std_logic lab=cbar}
C {lab_pin.sym} 3640 350 0 1 {name=lbl127 sig_type=std_logic lab=out}
C {lab_pin.sym} 3740 400 0 1 {name=lbl128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 400 0 0 {name=s6n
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
C {lab_pin.sym} 4000 350 0 1 {name=lbl129 sig_type=std_logic lab=res}
C {lab_pin.sym} 3960 400 0 0 {name=lbl130 sig_type=std_logic lab=cbar}
C {lab_pin.sym} 4000 450 0 1 {name=lbl131 sig_type=std_logic lab=dump}
C {lab_pin.sym} 4100 400 0 1 {name=lbl132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 600 0 0 {name=s6p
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
C {lab_pin.sym} 400 650 0 1 {name=lbl133 sig_type=std_logic lab=res}
C {lab_pin.sym} 360 600 0 0 {name=lbl134 sig_type=std_logic lab=c}
C {lab_pin.sym} 400 550 0 1 {name=lbl135 sig_type=std_logic lab=dump}
C {lab_pin.sym} 500 600 0 1 {name=lbl136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 600 0 0 {name=an
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=4u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 550 0 1 {name=lbl137 sig_type=std_logic lab=y}
C {lab_pin.sym} 720 600 0 0 {name=lbl138 sig_type=std_logic lab=x}
C {lab_pin.sym} 760 650 0 1 {name=lbl139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=lbl140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=ap
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=4u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 650 0 1 {name=lbl141 sig_type=std_logic lab=y}
C {lab_pin.sym} 1080 600 0 0 {name=lbl142 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 550 0 1 {name=lbl143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=lbl144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=fn
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 550 0 1 {name=lbl145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 600 0 0 {name=lbl146 sig_type=std_logic lab=y}
C {lab_pin.sym} 1480 650 0 1 {name=lbl147 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1580 600 0 1 {name=lbl148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=fd
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 550 0 1 {name=lbl149 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1800 600 0 0 {name=lbl150 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1840 650 0 1 {name=lbl151 sig_type=std_logic lab=x}
C {lab_pin.sym} 1940 600 0 1 {name=lbl152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 600 0 0 {name=fp
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2200 650 0 1 {name=lbl153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 600 0 0 {name=lbl154 sig_type=std_logic lab=y}
C {lab_pin.sym} 2200 550 0 1 {name=lbl155 sig_type=std_logic lab=x}
C {lab_pin.sym} 2300 600 0 1 {name=lbl156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 600 0 0 {name=bn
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
C {lab_pin.sym} 2560 550 0 1 {name=lbl157 sig_type=std_logic lab=x}
C {lab_pin.sym} 2520 600 0 0 {name=lbl158 sig_type=std_logic lab=gobar}
C {lab_pin.sym} 2560 650 0 1 {name=lbl159 sig_type=std_logic lab=y}
C {lab_pin.sym} 2660 600 0 1 {name=lbl160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 600 0 0 {name=bp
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
C {lab_pin.sym} 2920 650 0 1 {name=lbl161 sig_type=std_logic lab=x}
C {lab_pin.sym} 2880 600 0 0 {name=lbl162 sig_type=std_logic lab=go}
C {lab_pin.sym} 2920 550 0 1 {name=lbl163 sig_type=std_logic lab=y}
C {lab_pin.sym} 3020 600 0 1 {name=lbl164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 600 0 0 {name=hin
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=4u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3280 550 0 1 {name=lbl165 sig_type=std_logic lab=yhbar}
C {lab_pin.sym} 3240 600 0 0 {name=lbl166 sig_type=std_logic lab=y}
C {lab_pin.sym} 3280 650 0 1 {name=lbl167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 600 0 1 {name=lbl168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 600 0 0 {name=hip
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
C {lab_pin.sym} 3640 650 0 1 {name=lbl169 sig_type=std_logic lab=yhbar}
C {lab_pin.sym} 3600 600 0 0 {name=lbl170 sig_type=std_logic lab=y}
C {lab_pin.sym} 3640 550 0 1 {name=lbl171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 600 0 1 {name=lbl172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 600 0 0 {name=lon
model=sg13_lv_nmos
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
C {lab_pin.sym} 4000 550 0 1 {name=lbl173 sig_type=std_logic lab=yl}
C {lab_pin.sym} 3960 600 0 0 {name=lbl174 sig_type=std_logic lab=y}
C {lab_pin.sym} 4000 650 0 1 {name=lbl175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 600 0 1 {name=lbl176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 800 0 0 {name=lop
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=4u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 850 0 1 {name=lbl177 sig_type=std_logic lab=yl}
C {lab_pin.sym} 360 800 0 0 {name=lbl178 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 750 0 1 {name=lbl179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 800 0 1 {name=lbl180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 800 0 0 {name=yhn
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
C {lab_pin.sym} 760 750 0 1 {name=lbl181 sig_type=std_logic lab=yh}
C {lab_pin.sym} 720 800 0 0 {name=lbl182 sig_type=std_logic lab=yhbar}
C {lab_pin.sym} 760 850 0 1 {name=lbl183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=lbl184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=yhp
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
C {lab_pin.sym} 1120 850 0 1 {name=lbl185 sig_type=std_logic lab=yh}
C {lab_pin.sym} 1080 800 0 0 {name=lbl186 sig_type=std_logic lab=yhbar}
C {lab_pin.sym} 1120 750 0 1 {name=lbl187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=lbl188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 800 0 0 {name=pn1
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
C {lab_pin.sym} 1480 750 0 1 {name=lbl189 sig_type=std_logic lab=pbar}
C {lab_pin.sym} 1440 800 0 0 {name=lbl190 sig_type=std_logic lab=yh}
C {lab_pin.sym} 1480 850 0 1 {name=lbl191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=lbl192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=pp1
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
C {lab_pin.sym} 1840 850 0 1 {name=lbl193 sig_type=std_logic lab=pbar}
C {lab_pin.sym} 1800 800 0 0 {name=lbl194 sig_type=std_logic lab=yh}
C {lab_pin.sym} 1840 750 0 1 {name=lbl195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 800 0 1 {name=lbl196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 800 0 0 {name=pn2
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
C {lab_pin.sym} 2200 750 0 1 {name=lbl197 sig_type=std_logic lab=p}
C {lab_pin.sym} 2160 800 0 0 {name=lbl198 sig_type=std_logic lab=pbar}
C {lab_pin.sym} 2200 850 0 1 {name=lbl199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 800 0 1 {name=lbl200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 800 0 0 {name=pp2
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
C {lab_pin.sym} 2560 850 0 1 {name=lbl201 sig_type=std_logic lab=p}
C {lab_pin.sym} 2520 800 0 0 {name=lbl202 sig_type=std_logic lab=pbar}
C {lab_pin.sym} 2560 750 0 1 {name=lbl203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 800 0 1 {name=lbl204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 800 0 0 {name=nn1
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
C {lab_pin.sym} 2920 750 0 1 {name=lbl205 sig_type=std_logic lab=nbar}
C {lab_pin.sym} 2880 800 0 0 {name=lbl206 sig_type=std_logic lab=yl}
C {lab_pin.sym} 2920 850 0 1 {name=lbl207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 800 0 1 {name=lbl208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 800 0 0 {name=np1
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
C {lab_pin.sym} 3280 850 0 1 {name=lbl209 sig_type=std_logic lab=nbar}
C {lab_pin.sym} 3240 800 0 0 {name=lbl210 sig_type=std_logic lab=yl}
C {lab_pin.sym} 3280 750 0 1 {name=lbl211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 800 0 1 {name=lbl212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 800 0 0 {name=nn2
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
C {lab_pin.sym} 3640 750 0 1 {name=lbl213 sig_type=std_logic lab=n}
C {lab_pin.sym} 3600 800 0 0 {name=lbl214 sig_type=std_logic lab=nbar}
C {lab_pin.sym} 3640 850 0 1 {name=lbl215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 800 0 1 {name=lbl216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 800 0 0 {name=np2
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
C {lab_pin.sym} 4000 850 0 1 {name=lbl217 sig_type=std_logic lab=n}
C {lab_pin.sym} 3960 800 0 0 {name=lbl218 sig_type=std_logic lab=nbar}
C {lab_pin.sym} 4000 750 0 1 {name=lbl219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4100 800 0 1 {name=lbl220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1000 0 0 {name=cn1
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
C {lab_pin.sym} 400 950 0 1 {name=lbl221 sig_type=std_logic lab=cbar}
C {lab_pin.sym} 360 1000 0 0 {name=lbl222 sig_type=std_logic lab=p}
C {lab_pin.sym} 400 1050 0 1 {name=lbl223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1000 0 1 {name=lbl224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1000 0 0 {name=cn2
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
C {lab_pin.sym} 760 950 0 1 {name=lbl225 sig_type=std_logic lab=cbar}
C {lab_pin.sym} 720 1000 0 0 {name=lbl226 sig_type=std_logic lab=n}
C {lab_pin.sym} 760 1050 0 1 {name=lbl227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1000 0 1 {name=lbl228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=cp1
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
C {lab_pin.sym} 1120 1050 0 1 {name=lbl229 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1080 1000 0 0 {name=lbl230 sig_type=std_logic lab=p}
C {lab_pin.sym} 1120 950 0 1 {name=lbl231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=lbl232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1000 0 0 {name=cp2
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
C {lab_pin.sym} 1480 1050 0 1 {name=lbl233 sig_type=std_logic lab=cbar}
C {lab_pin.sym} 1440 1000 0 0 {name=lbl234 sig_type=std_logic lab=n}
C {lab_pin.sym} 1480 950 0 1 {name=lbl235 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1580 1000 0 1 {name=lbl236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1000 0 0 {name=cn3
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
C {lab_pin.sym} 1840 950 0 1 {name=lbl237 sig_type=std_logic lab=c}
C {lab_pin.sym} 1800 1000 0 0 {name=lbl238 sig_type=std_logic lab=cbar}
C {lab_pin.sym} 1840 1050 0 1 {name=lbl239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1000 0 1 {name=lbl240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1000 0 0 {name=cp3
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
C {lab_pin.sym} 2200 1050 0 1 {name=lbl241 sig_type=std_logic lab=c}
C {lab_pin.sym} 2160 1000 0 0 {name=lbl242 sig_type=std_logic lab=cbar}
C {lab_pin.sym} 2200 950 0 1 {name=lbl243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1000 0 1 {name=lbl244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 1000 0 0 {name=on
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
C {lab_pin.sym} 2560 950 0 1 {name=lbl245 sig_type=std_logic lab=release_out}
C {lab_pin.sym} 2520 1000 0 0 {name=lbl246 sig_type=std_logic lab=cbar}
C {lab_pin.sym} 2560 1050 0 1 {name=lbl247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 1000 0 1 {name=lbl248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1000 0 0 {name=op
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
C {lab_pin.sym} 2920 1050 0 1 {name=lbl249 sig_type=std_logic lab=release_out}
C {lab_pin.sym} 2880 1000 0 0 {name=lbl250 sig_type=std_logic lab=cbar}
C {lab_pin.sym} 2920 950 0 1 {name=lbl251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1000 0 1 {name=lbl252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1000 0 0 {name=dl1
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
C {lab_pin.sym} 3280 1050 0 1 {name=lbl253 sig_type=std_logic lab=dl}
C {lab_pin.sym} 3240 1000 0 0 {name=lbl254 sig_type=std_logic lab=release_in}
C {lab_pin.sym} 3280 950 0 1 {name=lbl255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 1000 0 1 {name=lbl256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 1000 0 0 {name=dl2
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
C {lab_pin.sym} 3640 950 0 1 {name=lbl257 sig_type=std_logic lab=dl}
C {lab_pin.sym} 3600 1000 0 0 {name=lbl258 sig_type=std_logic lab=release_in}
C {lab_pin.sym} 3640 1050 0 1 {name=lbl259 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3740 1000 0 1 {name=lbl260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 1000 0 0 {name=dl3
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
C {lab_pin.sym} 4000 950 0 1 {name=lbl261 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3960 1000 0 0 {name=lbl262 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4000 1050 0 1 {name=lbl263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 1000 0 1 {name=lbl264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1200 0 0 {name=dl4
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1.2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 1150 0 1 {name=lbl265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1200 0 0 {name=lbl266 sig_type=std_logic lab=dl}
C {lab_pin.sym} 400 1250 0 1 {name=lbl267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1200 0 1 {name=lbl268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1200 0 0 {name=gn1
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
C {lab_pin.sym} 760 1150 0 1 {name=lbl269 sig_type=std_logic lab=go}
C {lab_pin.sym} 720 1200 0 0 {name=lbl270 sig_type=std_logic lab=dl}
C {lab_pin.sym} 760 1250 0 1 {name=lbl271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=lbl272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=gp1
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
C {lab_pin.sym} 1120 1250 0 1 {name=lbl273 sig_type=std_logic lab=go}
C {lab_pin.sym} 1080 1200 0 0 {name=lbl274 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1120 1150 0 1 {name=lbl275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=lbl276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=gn2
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
C {lab_pin.sym} 1480 1150 0 1 {name=lbl277 sig_type=std_logic lab=gobar}
C {lab_pin.sym} 1440 1200 0 0 {name=lbl278 sig_type=std_logic lab=go}
C {lab_pin.sym} 1480 1250 0 1 {name=lbl279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=lbl280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1200 0 0 {name=gp2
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
C {lab_pin.sym} 1840 1250 0 1 {name=lbl281 sig_type=std_logic lab=gobar}
C {lab_pin.sym} 1800 1200 0 0 {name=lbl282 sig_type=std_logic lab=go}
C {lab_pin.sym} 1840 1150 0 1 {name=lbl283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1200 0 1 {name=lbl284 sig_type=std_logic lab=vdd}
