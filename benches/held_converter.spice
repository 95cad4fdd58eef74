* held converter under test: reference, front end, column drivers and loads
* needs .param vdd, current, hold_at, strobe_at, a supply on node vdd and the reference into iref

vfront front 0 {vdd}
xfront iin 0 front front_end current={current}

* 1 GOhm across the reference source gives iref a DC path while the operating point is found
rreference vdd iref 1g

* hold and strobe, 1 ns edges through 1 kOhm and the column line
* The strobe starts high so that the bit latches are transparent at the operating
* point and have one solution; it closes them at 10 ns.
vhold hold_source 0 pulse(0 {vdd} {hold_at} 1n 1n 1.2u 4u)
rhold hold_source hold_near 1k
xhold_line hold_near hold 0 column_line
vstrobe strobe_source 0 pwl(0 {vdd} 9n {vdd} 10n 0 {strobe_at} 0 {strobe_at+1n} {vdd} {strobe_at+41n} {vdd} {strobe_at+42n} 0)
rstrobe strobe_source strobe_near 1k
xstrobe_line strobe_near strobe 0 column_line

xdut vdd 0 iin iref hold strobe p4 p3 p2 p1 n4 n3 n2 n1 s3 s2 s1 pixel_adc

* latch outputs into the column lines
xout_p1 p1 col_p1 0 column_line
xout_p2 p2 col_p2 0 column_line
xout_p3 p3 col_p3 0 column_line
xout_p4 p4 col_p4 0 column_line
xout_n1 n1 col_n1 0 column_line
xout_n2 n2 col_n2 0 column_line
xout_n3 n3 col_n3 0 column_line
xout_n4 n4 col_n4 0 column_line
xout_s1 s1 col_s1 0 column_line
xout_s2 s2 col_s2 0 column_line
xout_s3 s3 col_s3 0 column_line

* bias lines near their levels, for the operating point at the slow corners
.nodeset v(xdut.nb)=0.39 v(xdut.nc)=0.5 v(xdut.pb)={vdd-0.5} v(xdut.pc)={vdd-0.65} v(iref)=0.68
