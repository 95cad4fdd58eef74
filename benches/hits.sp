* hits: two of the eight hits, whole converter with its synthesised control on kit cells at 25 MHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice
.include ../build/cells/bitlatch.spice
.include ../build/adc_ctrl/adc_ctrl.spice
.include ../spice/pixel_adc.spice
.include harness.spice

.param vdd=1.2
* At ff_hot and reltol=1e-4 the pair (0, 1) stopped at 1.66 us with the step collapsed on iin,
* a node that is only decaying slowly there. The tighter reltol runs through with the same waveforms.
.option method=gear reltol=5e-5 noopiter rshunt=1e12
.csparam supply={vdd}
.csparam first_code={first}
.csparam second_code={second}

* Two hits of the eight, at codes first and second; scripts/hits.py runs the
* four pairs side by side and joins their figures. The second hit comes three
* clocks after the first conversion's busy falls, so the copier has had just
* those three clocks to re-acquire the new input.
.param first=0 second=1
.param h1=213n h2=1385n step=970n lsb=62.5n

vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vfront front 0 {vdd}
ireference vdd iref 1u
rreference vdd iref 1g
xfront iin 0 front front_end current=0
isignal front iin pwl(0 {(first+0.5)*lsb} {h1+step} {(first+0.5)*lsb} {h1+step+1n} {(second+0.5)*lsb})

* clock, reset and hit, 1 ns edges through 1 kOhm, the clock along its column line
vclock clock_source 0 pulse(0 {vdd} 19.5n 1n 1n 19n 40n)
rclock clock_source clock_near 1k
xclock_line clock_near clock 0 column_line
vreset reset_source 0 pwl(0 0 60n 0 61n {vdd})
rreset reset_source reset_n 1k
vhit hit_source 0 pwl(0 0
+ {h1-0.5n} 0 {h1+0.5n} {vdd} {h1+19.5n} {vdd} {h1+20.5n} 0
+ {h2-0.5n} 0 {h2+0.5n} {vdd} {h2+19.5n} {vdd} {h2+20.5n} 0)
rhit hit_source hit 1k

* control in the periphery, pixel at the end of 1 mm column lines
xcontrol clock reset_n hit col_p4 col_p3 col_p2 col_p1 col_n4 col_n3 col_n2 col_n1 col_s3 col_s2 col_s1
+ hold strobe data3 data2 data1 data0 data_valid busy vlogic 0 adc_ctrl
xhold_line hold pixel_hold 0 column_line
xstrobe_line strobe pixel_strobe 0 column_line
xdut vdd 0 iin iref pixel_hold pixel_strobe p4 p3 p2 p1 n4 n3 n2 n1 s3 s2 s1 pixel_adc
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

* latches start cleared, so the operating point has one solution
.nodeset v(xdut.xlatchp1.m)=0
.nodeset v(xdut.xlatchn1.m)=0
.nodeset v(xdut.xlatchp2.m)=0
.nodeset v(xdut.xlatchn2.m)=0
.nodeset v(xdut.xlatchp3.m)=0
.nodeset v(xdut.xlatchn3.m)=0
.nodeset v(xdut.xlatchp4.m)=0
.nodeset v(xdut.xlatchn4.m)=0
.nodeset v(xdut.xlatchs1.m)=0
.nodeset v(xdut.xlatchs2.m)=0
.nodeset v(xdut.xlatchs3.m)=0

* bias lines near their levels, for the operating point at the slow corners
.nodeset v(xdut.nb)=0.39 v(xdut.nc)=0.5 v(xdut.pb)={vdd-0.5} v(xdut.pc)={vdd-0.65} v(iref)=0.68

xload_data3 data3 0 cparasitic c=20f
xload_data2 data2 0 cparasitic c=20f
xload_data1 data1 0 cparasitic c=20f
xload_data0 data0 0 cparasitic c=20f
xload_valid data_valid 0 cparasitic c=20f
xload_busy busy 0 cparasitic c=20f

.control
save v(hit) v(pixel_hold) v(pixel_strobe) v(data3) v(data2) v(data1) v(data0) v(data_valid) v(busy) v(iin)
* the kit's cells need steps of 0.25 ns or less, or the clock node stalls
tran 0.25n 2.45u 0 0.25n
let half = 0.5*supply

let code_errors = 0
let valid_ns = 0
let pixel_toggles = 0
let expected = vector(2)
let expected[0] = first_code
let expected[1] = second_code
let hold_level = v(pixel_hold) gt half
let strobe_level = v(pixel_strobe) gt half
let count = length(hold_level)
let hold_edges = abs(hold_level[1,count-1] - hold_level[0,count-2])
let strobe_edges = abs(strobe_level[1,count-1] - strobe_level[0,count-2])
let inner = time[1,count-1]

let index = 0
foreach hit 1 2
  let hit_at = 1
  let valid_at = 1
  let read_at = 1
  let hold_at = 1
  let strobe_at = 1
  meas tran hit_at when v(hit)=half rise=$hit
  meas tran valid_at when v(data_valid)=half rise=$hit
  meas tran read_at when v(data_valid)=half fall=$hit
  meas tran hold_at when v(pixel_hold)=half rise=$hit
  meas tran strobe_at when v(pixel_strobe)=half rise=$hit
  if valid_at > 0.5
    echo "hit $hit: no data_valid"
    let code_errors = code_errors + 1
    let valid_ns = 1e6
  else
    meas tran bit3 find v(data3) at=read_at
    meas tran bit2 find v(data2) at=read_at
    meas tran bit1 find v(data1) at=read_at
    meas tran bit0 find v(data0) at=read_at
    let reading = 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
    let latency = (valid_at - hit_at) * 1e9
    let wanted = expected[index]
    echo "hit $hit: code $&reading, expected $&wanted, data_valid after $&latency ns"
    if reading <> expected[index]
      let code_errors = code_errors + 1
    end
    if latency > valid_ns
      let valid_ns = latency
    end

    * control edges on the pixel side while the stages convert
    let window = (inner gt hold_at + 2n) * (inner lt strobe_at - 2n)
    let toggles = mean((hold_edges + strobe_edges) * window) * (count - 1)
    let pixel_toggles = pixel_toggles + toggles
  end
  let index = index + 1
end

meas tran input_max_v max v(iin)
print code_errors valid_ns pixel_toggles input_max_v
.endc
.end
