* hits: two of the eight hits, whole converter at 25 MHz with its synthesised control in Icarus
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice
.include ../build/cells/bitlatch.spice
.include ../spice/pixel_adc.spice
.include harness.spice

.param vdd=1.2
* reltol 2e-4 gives the figures of 5e-5 at all four corners. 1e-3 runs the eight hits through
* at 60 % of the cost, but stopped with "Timestep too small" at 327 ns on the pair (8, 12) with
* the first input one LSB high, which 2e-4 runs through.
.option method=gear reltol=2e-4 noopiter rshunt=1e12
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

* Clock: ideal 1 ns edges straight into the logic's bridge; no charge on the node
* to hold the step down. Two half-swing sources in series, so each half-supply
* crossing is a breakpoint and the bridge takes it on time. Crossing at 20.25 ns,
* where the 1 kOhm driver, the column line and the cells' 47 fF put it (20.26 ns).
vclock_low clock_half 0 pulse(0 {vdd/2} 19.75n 0.5n 0.5n 20n 40n)
vclock_high clock clock_half pulse(0 {vdd/2} 20.25n 0.5n 0.5n 19n 40n)
* reset and hit, 1 ns edges through 1 kOhm
vreset reset_source 0 pwl(0 0 60n 0 61n {vdd})
rreset reset_source reset_n 1k
vhit hit_source 0 pwl(0 0
+ {h1-0.5n} 0 {h1+0.5n} {vdd} {h1+19.5n} {vdd} {h1+20.5n} 0
+ {h2-0.5n} 0 {h2+0.5n} {vdd} {h2+19.5n} {vdd} {h2+20.5n} 0)
rhit hit_source hit 1k

* control logic: the gate netlist in Icarus on the kit's zero-delay cell models
* Every output but busy is the Q of an sg13g2_dfrbpq_1, whose last two stages are inverters sized
* as sg13g2_inv_1; they run on transistors below, so the edges into the lines are the cell's own
* at every corner. The bridge delay is the flop's clock to Q (0.64 ns slew, least load) less those
* two stages, from the Liberty of the corner's supply: it has no 0 C or 70 C, so ss takes its
* 125 C figure and ff its -40 C one.
.param clock_to_stage={vdd < 1.14 ? 0.32n : vdd > 1.26 ? 0.15n : 0.22n}
.model control_logic d_cosim simulation="ivlng" sim_args=["../build/adc_ctrl/adc_ctrl.vvp"]
+ delay={clock_to_stage}
* The bridge takes a crossing at the first time point past it.
.model control_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model control_output dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
acontrol_input [clock reset_n hit col_p4 col_p3 col_p2 col_p1 col_n4 col_n3 col_n2 col_n1 col_s3 col_s2 col_s1]
+ [logic_clock logic_reset_n logic_hit logic_p4 logic_p3 logic_p2 logic_p1
+ logic_n4 logic_n3 logic_n2 logic_n1 logic_s3 logic_s2 logic_s1] control_input
acontrol [logic_clock logic_reset_n logic_hit logic_p4 logic_p3 logic_p2 logic_p1
+ logic_n4 logic_n3 logic_n2 logic_n1 logic_s3 logic_s2 logic_s1]
+ [logic_hold logic_strobe logic_data3 logic_data2 logic_data1 logic_data0 logic_valid logic_busy]
+ control_logic
acontrol_output [logic_hold logic_strobe logic_data3 logic_data2 logic_data1 logic_data0 logic_valid logic_busy]
+ [hold_stage strobe_stage data3_stage data2_stage data1_stage data0_stage valid_stage busy] control_output

* flop output stages
xhold_stage hold_inverted hold_stage vlogic 0 sg13g2_inv_1
xhold_drive hold hold_inverted vlogic 0 sg13g2_inv_1
xstrobe_stage strobe_inverted strobe_stage vlogic 0 sg13g2_inv_1
xstrobe_drive strobe strobe_inverted vlogic 0 sg13g2_inv_1
xdata3_stage data3_inverted data3_stage vlogic 0 sg13g2_inv_1
xdata3_drive data3 data3_inverted vlogic 0 sg13g2_inv_1
xdata2_stage data2_inverted data2_stage vlogic 0 sg13g2_inv_1
xdata2_drive data2 data2_inverted vlogic 0 sg13g2_inv_1
xdata1_stage data1_inverted data1_stage vlogic 0 sg13g2_inv_1
xdata1_drive data1 data1_inverted vlogic 0 sg13g2_inv_1
xdata0_stage data0_inverted data0_stage vlogic 0 sg13g2_inv_1
xdata0_drive data0 data0_inverted vlogic 0 sg13g2_inv_1
xvalid_stage valid_inverted valid_stage vlogic 0 sg13g2_inv_1
xvalid_drive data_valid valid_inverted vlogic 0 sg13g2_inv_1

* input pins of the netlist's cells, typical Liberty
cpins_reset reset_n 0 88.7f
cpins_hit hit 0 2.77f
cpins_p4 col_p4 0 3.02f
cpins_p3 col_p3 0 5.27f
cpins_p2 col_p2 0 5.16f
cpins_p1 col_p1 0 6.30f
cpins_n4 col_n4 0 2.87f
cpins_n3 col_n3 0 3.03f
cpins_n2 col_n2 0 6.07f
cpins_n1 col_n1 0 5.61f
cpins_s3 col_s3 0 5.14f
cpins_s2 col_s2 0 6.03f
cpins_s1 col_s1 0 8.85f
cpins_hold hold 0 3.72f
cpins_strobe strobe 0 5.79f
cpins_data3 data3 0 3.04f
cpins_data2 data2 0 2.87f
cpins_data1 data1 0 2.87f
cpins_data0 data0 0 2.87f

* column lines between the periphery and the pixel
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
save v(hit) v(pixel_hold) v(pixel_strobe) v(data3) v(data2) v(data1) v(data0) v(data_valid) v(iin)
esave none
* With no maximum step ngspice caps the step at tstep, so tstep is a quarter of the clock.
tran 10n 2.45u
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
