# benign-pixel

benign-pixel is a 4-bit current-mode pixel ADC for an energy-resolving photon-counting X-ray readout in IHP SG13G2. A cascoded current copier holds the front end's 0 to 1 uA current when a hit arrives, and four asynchronous algorithmic stages resolve it one bit each. Each stage doubles its input in a cascoded x2 mirror, subtracts or adds half the 1 uA reference by its own decision, and decides with a Traff current comparator whose first decision is latched. A stage's completion releases the next one, so no clock or control line moves inside the pixel between hold and strobe. A stage that decides late raises a slow flag, and the control's decode fills the later bits from it. Conversion control sits in the column periphery on sg13g2_stdcell and strobes the bit latches on the 20th clock edge.

```
 front end                     pixel                                                column periphery
 iin ─► copier ─► stage1 ─► stage2 ─► stage3 ─► stage4 ─► dump
         cmim     p1 n1 s1  p2 n2 s2  p3 n3 s3  p4 n4
                   └release──┘└release─┘└release─┘
 iref ─► refbank: unit and cascode gate lines, half reference into the copier
                  bitlatch x11 (p1..p4, n1..n4, s1..s3) ◄── strobe ◄── adc_ctrl ◄── clk, rst_n, hit
                  copier, stage 1 ◄──────────────────────── hold ◄───┘ ──► data[3:0], data_valid, busy
```

## Results

The converter converts at the four locked corners, with the copier and stage_p simulated from their extracted layouts, and every row of the specification is met except the settles-once statement, missed near transitions. The table below is spec/table.md of `signoff run signoff/pixel_adc.toml` from `.ci/run` (`make check`) on a clean clone of commit 3cfb80b with an empty HOME, on 2026-12-24 (8 cores, 20.8 minutes for `.ci/run`, every configuration SIGNOFF OPEN, 27 of 31 items met). Four of the project's own rows are missed, and they stand in the pending list with their figures: detector_clearance at ss_hot and headroom at every corner, each after three recorded attempts and, for the clearance, a fourth; settles_once_near at ss_hot and ff_hot and input_settled at every corner, two rows of the round 4 design review that show stage inputs still moving after their stage is released. The stretch DNL row is missed and gates nothing. "Met on the schematic" is signoff's wording while the reference bank and bit latches have no layout; the copier and stage_p in these runs are the extracted ones. The DNL, INL and agreement rows come from the model bench, the logic rows from RTL simulation, and the flow rows from the routed adc_ctrl. The figures of every row not met and the parts not done are in [signoff/pending](signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16 code centres, DC sweep of the held converter, typical | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| 16 code centres, DC sweep of the held converter, every corner | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| 8 hits (codes 0 1 3 7 8 12 14 15), whole converter with logic, typical | at most 0 | 0 | hits | tt | 0 | 0 | met on the schematic |
| 8 hits (codes 0 1 3 7 8 12 14 15), whole converter with logic, every corner | at most 0 | 0 | hits | tt | 0 | 0 | met on the schematic |
| clock and control transitions on pixel-side lines between hold and strobe | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| comparator output transitions beyond one per comparator per conversion, 16 code centres | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| last stage settled before the 800 ns strobe, every code centre | at least 100 | 153.18 | ns | ss_cold | 153.18 | 213.36 | met on the schematic |
| hit to data-valid, worst of 8 hits | at most 1000 | 955.83 | ns | ss_hot | 955.83 | 955.83 | met on the schematic |
| converter power over a conversion, mid-scale input | at most 50 | 44.931 | uW | tt | 44.931 | 44.931 | met on the schematic |
| input-referred noise: hold kT/C times copier gm, copier and first stage to the first comparator's bandwidth, estimated from .noise | at most 15 | 4.5762 | nA | ss_cold | 3.8038 | 4.5762 | met on the schematic |
| input-referred noise, stretch | at most 8 | 4.5762 | nA | ss_cold | 3.8038 | 4.5762 | met on the schematic (stretch) |
| 16 code centres with a 50 mV, 1 ns supply step mid-conversion | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| phase margin of the Traff comparator's feedback loop, least over its input currents | at least 45 | 67.256 | deg | ff_hot | 67.256 | 74.156 | met on the schematic |
| supply and reference ramped from zero, then a mid-scale hit converts correctly | at most 0 | 0 | hits | tt | 0 | 0 | met on the schematic |
| DNL, 95th percentile of 200 model draws, untrimmed, sigmas from fixed-seed stage mismatch runs | at most 0.5 | 0.3811 | LSB | ss_cold sample 2 | 0.2846 | 0.3811 | met on the schematic |
| INL, 95th percentile of 200 model draws, untrimmed | at most 0.75 | 0.4998 | LSB | ss_cold sample 2 | 0.3357 | 0.4998 | met on the schematic |
| DNL, 95th percentile, stretch | at most 0.25 | 0.3811 | LSB | ss_cold sample 2 | 0.2846 | 0.3811 | missed on the schematic (stretch) |
| largest difference of the model's 15 transition currents from a 1/64 LSB transistor sweep | at most 0.15 | 0.0193 | LSB | tt | 0.0193 | 0.0193 | met on the schematic |
| cocotb bench against the model: failed checks | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Icarus reset test: outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| stock OpenROAD flow: routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| stock OpenROAD flow: worst setup slack, slow and fast, 5% derate | at least 0 | 19.125 | ns | tt | 19.125 | 19.125 | met |
| stock OpenROAD flow: worst hold slack, slow and fast, 5% derate | at least 0 | 0.1229 | ns | tt | 0.1229 | 0.1229 | met |
| settled comparator output beyond the detector threshold it crossed, 1/16 LSB either side of the 3/4, 7/8 and 11/12 transitions | at least 10 | -99.376 | mV | ss_hot near=1 | -99.376 | 112.56 | missed on the schematic |
| comparator output transitions beyond one per comparator per conversion, raw detector outputs included, 1/16 LSB either side of the 3/4, 7/8 and 11/12 transitions | at most 0 | 2 | edges | ff_hot near=1 | 0 | 2 | missed on the schematic |
| each stage's input movement after its release, referred to the converter input, 16 code centres | at most 0.0625 | 2.2885 | LSB | ff_hot | 1.1373 | 2.2885 | missed on the schematic |
| input bisected on stage 1's decision time to 650 ns after hold and to the 40 ns before the strobe, each side of 500 nA: reads 8 above and 7 below; a side with no decision on its side counts an error, and a decision after the slow-flag timer without s1 stops the bench | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| stage decision point referred to the input, sigma over 32 stage copies with their own banks | at most 10 | 9.0423 | nA | ss_cold sample 1 | 5.1838 | 9.0423 | met on the schematic |
| x2 mirror gain, sigma over 32 stage copies, in percent of the gain | at most 1 | 0.51804 | % | ss_cold sample 2 | 0.48124 | 0.51804 | met on the schematic |
| half reference, sigma over 32 reference banks, in percent of Iref/2 | at most 0.5 | 0.41668 | % | ss_cold sample 1 | 0.38809 | 0.41668 | met on the schematic |
| least distance of a detector threshold from its own amplifier's trip, 32 stage copies, mV | at least 10 | 25.109 | mV | ss_cold sample 2 | 25.109 | 65.617 | met on the schematic |
| phase margin of the reference bank's follower loop on nb, the held converter as its load | at least 45 | 47.5 | deg | ff_hot | 47.5 | 59.7 | met on the schematic |
| current-path devices of stage 1, the copier (tracking) and the bank above saturation, codes 0 and 15 | at least 50 | -79.8 | mV | ff_hot | -79.8 | -17.2 | missed on the schematic |

The drawn blocks' own rows (signoff/copier.toml, signoff/stage_p.toml, same CI run): the copier's held error is 0.053 to 0.087 LSB over tt, ss_cold and ff_hot (worst at ff_hot) against the project's 0.1, and stage_p's decision time with 1 LSB of overdrive is 150.7 to 176.4 ns (worst at ss_cold) against 200, with no wrong decision. Both layouts have zero DRC errors and match LVS.

## Blocks

| Block | Source | Contents |
|---|---|---|
| copier | cells/copier.sch, layout/copier.tcl | cascoded NMOS memory transistor, 218 fF cap_cmim hold, charge-cancelled sample switch, output cascode on a 0.75 uA floor, half reference steered into the memory node in hold |
| stage_p | cells/stage_p.sch, layout/stage_p.tcl | all four stages: x2 PMOS mirror of 1+2+2 units with LV cascodes, NMOS unit sinks (2 Ib, 2 Ib - Iref/2, steered Iref), Traff comparator with 13 fF Miller capacitor, ratioed detectors, first-wins decision latch, release delay, slow-flag timer |
| refbank | cells/refbank.sch | 1 uA reference from strings of stage units, a compensated follower loop driving nb, pb, pc and nc generators, half reference for the copier |
| bitlatch | cells/bitlatch.sch | transmission-gate latch, open while strobe is high, drives the column line |
| pixel_adc | spice/pixel_adc.spice | the converter; stages 2 and 4 wired to the opposite latches; wiring between blocks estimated |
| adc_ctrl | rtl/adc_ctrl.sv | hold, strobe, decode with slow flags, data_valid and busy |

The schematics are generated by scripts/schematics/emit.py from the cell descriptions beside it, which carry each device's size and reason. The layouts are drawn by one Magic script each; `make layout` writes build/layout/*.gds and checks Magic's DRC count.

| Drawn block | Area | DRC | LVS | Figure |
|---|---|---|---|---|
| copier | 1537 um2 (make layout) | 0 errors | match | signoff/copier.toml |
| stage_p | 4570.6 um2 (make layout) | 0 errors | match | signoff/stage_p.toml |

adc_ctrl goes through the stock OpenROAD flow for ihp-sg13g2 (flow/run.py, 25 MHz, slow and fast Liberty corners with a 5 % derate): 1778 um2 of standard cells, routed with no violation, 19.1 ns of setup and 0.12 ns of hold slack in the run above.

![copier layout](doc/copier_layout.png)
![stage_p layout](doc/stage_p_layout.png)

## Use

On a fresh machine, the first command installs what the project uses, builds everything from source and passes the tests (`make check`, which CI runs), and the second runs the main job, the whole converter with its logic at typical:

    bash .ci/run
    make sim

`.ci/run` on a clean clone of commit 3cfb80b with an empty HOME (2026-12-24, 8 cores, exit 0, 27 of 31 items met with the four pending rows above, faults 3 of 3 caught) printed 20.8 minutes of wall time and 140.6 core-minutes (8,399 s user, 37 s sys), within the aims of 35 minutes and 180 core-minutes, so a 2-core machine would take about 70 minutes. The run before the cost work took 55.6 minutes and about 438 core-minutes; those of 456e002, b01df92 and e41146a 184.9, 179.3 and 180.5 core-minutes. The changes and their figures before and after are in the design notes (Sign-off cost).

Cost of each bench at tt, user plus sys of `signoff sim signoff/pixel_adc.toml BENCH --corner tt` on 2026-12-24 with other runs alongside: settle, model and stage_mismatch on 3cfb80b, late_decision on 14b72c5, hits on b01df92, supply_step and dc_codes on 456e002, flow and the benches below it on 3e5655a, each with the bench as it stands. The runs that the sign-off makes of each:

| Bench | Core-seconds at tt | Runs in the sign-off |
|---|---|---|
| settle | 742 | 4 corners, centres and near points |
| supply_step | 235 | tt, ss_cold, ss_hot |
| dc_codes | 260 | 4 corners |
| hits | 304 | 4 corners |
| model | 323 (2 samples and the run without) | 4 corners with 2 samples each, and tt without |
| stage_mismatch | 353 (2 samples) | tt and ss_cold, 2 samples each |
| late_decision | 219 | tt |
| flow | 75 | once |
| startup | 36 | 4 corners |
| comparator_loop | 34 | 4 corners |
| power | 30 | tt |
| refbank_loop | 8 | 4 corners |
| noise | 7 | 4 corners |
| headroom | 6 | 4 corners |
| logic | 3 | once |

`make` builds the cell netlists with xschem and the control logic with Yosys onto the kit's cells, `make sim` runs the eight-hit whole-converter transient at typical and prints the codes, and `make check` runs the unit tests and then `signoff run` on every configuration in signoff/. `make logic-bench` runs the cocotb bench of adc_ctrl against the model and its Icarus reset test, and `make flow` takes adc_ctrl through the stock OpenROAD flow for ihp-sg13g2 (flow/run.py, work under build/flow).

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice, xschem, Yosys, Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages (pytest, cocotb, numpy, matplotlib) come from requirements.txt into a venv under build/. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): the IP for a designer who places it: pins, conditions, timing, results and area.
- [doc/design_review.rst](doc/design_review.rst): the review's failing cases, their fixes and the tests that cover them.
- [doc/design_notes.rst](doc/design_notes.rst): failures met during design, with cause and fix, and the crossings of the specification's ranges.
