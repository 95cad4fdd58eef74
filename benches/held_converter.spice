* held converter under test: reference, front end, column drivers and loads
* needs .param vdd, current, hold_at, strobe_at, a supply on node vdd and the reference into iref

vfront front 0 {vdd}
xfront iin 0 front front_end current={current}

* hold and strobe, 1 ns edges through 1 kOhm and the column line
vhold hold_source 0 pulse(0 {vdd} {hold_at} 1n 1n 1.2u 4u)
rhold hold_source hold_near 1k
xhold_line hold_near hold 0 column_line
vstrobe strobe_source 0 pulse(0 {vdd} {strobe_at} 1n 1n 40n 4u)
rstrobe strobe_source strobe_near 1k
xstrobe_line strobe_near strobe 0 column_line

xdut vdd 0 iin iref hold strobe p4 p3 p2 p1 n4 n3 n2 n1 pixel_adc

* latch outputs into the column lines
xout_p1 p1 col_p1 0 column_line
xout_p2 p2 col_p2 0 column_line
xout_p3 p3 col_p3 0 column_line
xout_p4 p4 col_p4 0 column_line
xout_n1 n1 col_n1 0 column_line
xout_n2 n2 col_n2 0 column_line
xout_n3 n3 col_n3 0 column_line
xout_n4 n4 col_n4 0 column_line

* latches start cleared, so the operating point has one solution
.nodeset v(xdut.xlatchp1.store_b)={vdd}
.nodeset v(xdut.xlatchn1.store_b)={vdd}
.nodeset v(xdut.xlatchp2.store_b)={vdd}
.nodeset v(xdut.xlatchn2.store_b)={vdd}
.nodeset v(xdut.xlatchp3.store_b)={vdd}
.nodeset v(xdut.xlatchn3.store_b)={vdd}
.nodeset v(xdut.xlatchp4.store_b)={vdd}
.nodeset v(xdut.xlatchn4.store_b)={vdd}
