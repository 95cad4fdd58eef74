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

The first cut converts correctly on transistors at typical (1.2 V, 27 C), from schematics with estimated wiring. The table below is spec/table.md of `signoff run signoff/pixel_adc.toml` on 2026-12-22 (8 cores, 1166 s for the spec rows), run on the commit before the one that added it. "Not measured" means that at least one corner gave no value, mostly because the operating point does not converge at ss and 1.08 V. The figures of every row not met, corner by corner, and the parts not built yet are in [signoff/pending](signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16 code centres, DC sweep of the held converter, typical | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| 16 code centres, DC sweep of the held converter, every corner | at most 0 |  | codes |  |  |  | not measured |
| 8 hits (codes 0 1 3 7 8 12 14 15), whole converter with logic, typical | at most 0 | 0 | hits | tt | 0 | 0 | met on the schematic |
| 8 hits (codes 0 1 3 7 8 12 14 15), whole converter with logic, every corner | at most 0 |  | hits |  |  |  | not measured |
| clock and control transitions on pixel-side lines between hold and strobe | at most 0 |  | edges |  |  |  | not measured |
| comparator output transitions beyond one per comparator per conversion, 16 code centres | at most 0 |  | edges |  |  |  | not measured |
| last stage settled before the 800 ns strobe, every code centre | at least 100 |  | ns |  |  |  | not measured |
| hit to data-valid, worst of 8 hits | at most 1000 |  | ns |  |  |  | not measured |
| converter power over a conversion, mid-scale input | at most 50 | 32.798 | uW | tt | 32.798 | 32.798 | met on the schematic |
| input-referred noise: hold kT/C times copier gm, copier and first stage to the first comparator's bandwidth, estimated from .noise | at most 15 |  | nA |  |  |  | not measured |
| input-referred noise, stretch | at most 8 |  | nA |  |  |  | not measured (stretch) |
| 16 code centres with a 50 mV, 1 ns supply step mid-conversion | at most 0 |  | codes |  |  |  | not measured |
| phase margin of the Traff comparator's feedback loop, least over its input currents | at least 45 |  | deg |  |  |  | not measured |
| supply and reference ramped from zero, then a mid-scale hit converts correctly | at most 0 | 1 | hits | ss_cold | 0 | 1 | missed on the schematic |
| DNL, 95th percentile of 200 model draws, untrimmed, sigmas from fixed-seed stage mismatch runs | at most 0.5 |  | LSB |  |  |  | not measured |
| INL, 95th percentile of 200 model draws, untrimmed | at most 0.75 |  | LSB |  |  |  | not measured |
| DNL, 95th percentile, stretch | at most 0.25 |  | LSB |  |  |  | not measured (stretch) |
| largest difference of the model's 15 transition currents from a 1/64 LSB transistor sweep | at most 0.15 |  | LSB |  |  |  | not measured |
| cocotb bench against the model: failed checks | at most 0 |  | checks |  |  |  | not measured |
| Icarus reset test: outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| stock OpenROAD flow: routing violations | at most 0 |  | violations |  |  |  | not measured |
| stock OpenROAD flow: worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| stock OpenROAD flow: worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |

Other figures of the same circuit at typical. The first two come from benches with no locked row, run by hand with ngspice on the final cells on 2026-12-23, and the rest from the tt corner of the sign-off run above:

| Figure | Value | Bench |
|---|---|---|
| held-current error, codes 0 and 15, 1.08 and 1.32 V | 0.061 LSB worst | benches/copier_hold.sp |
| stage 1 mirror time constant at its smallest current | 26.8 ns | benches/mirror_tau.sp |
| settle margin before the 800 ns strobe | 500 ns | benches/settle.sp, tt corner of the run above |
| hit to data_valid, worst of eight | 915.6 ns | benches/hits.sp through scripts/hits.py, tt corner of the run above |
| largest voltage on the input node | 0.52 V | the same hits run |
| input-referred noise (estimate) | 5.5 nA | benches/noise.sp, tt corner of the run above |


## Blocks

| Block | Source | Contents |
|---|---|---|
| copier | cells/copier.sch, layout/copier.tcl | cascoded NMOS memory transistor, 218 fF cap_cmim hold, charge-cancelled sample switch, output cascode on a 0.75 uA floor, half reference steered into the memory node in hold |
| stage_p | cells/stage_p.sch, layout/stage_p.tcl | all four stages: x2 PMOS mirror of 1+2+2 units with LV cascodes, NMOS unit sinks (2 Ib, 2 Ib - Iref/2, steered Iref), Traff comparator with 13 fF Miller capacitor, ratioed detectors, first-wins decision latch, release delay, slow-flag timer |
| refbank | cells/refbank.sch | 1 uA reference from strings of stage units, pb, pc and nc generators, half reference for the copier |
| bitlatch | cells/bitlatch.sch | transmission-gate latch, open while strobe is high, drives the column line |
| pixel_adc | spice/pixel_adc.spice | the converter; stages 2 and 4 wired to the opposite latches; wiring between blocks estimated |
| adc_ctrl | rtl/adc_ctrl.sv | hold, strobe, decode with slow flags, data_valid and busy |

The schematics are generated by scripts/schematics/emit.py from the cell descriptions beside it, which carry each device's size and reason. The layouts are drawn by one Magic script each; `make layout` writes build/layout/*.gds and checks Magic's DRC count.

| Drawn block | Area | DRC | LVS | Figure |
|---|---|---|---|---|
| copier | 1537 um2 | 0 errors | match | signoff/copier.toml |
| stage_p | 4451.8 um2 | 0 errors | match | signoff/stage_p.toml |

![copier layout](doc/copier_layout.png)
![stage_p layout](doc/stage_p_layout.png)

## Use

On a fresh machine, the first command installs what the project uses, builds everything from source and passes the tests (`make check`, which CI runs), and the second runs the main job, the whole converter with its logic at typical:

    bash .ci/run
    make sim

On a clean clone on 2026-12-23 the whole of `.ci/run` took about 25 minutes on 8 cores, of which `make check` took 1138 s, and ended SIGNOFF OPEN with codes_typical, hits_typical and power met.

`make` builds the cell netlists with xschem and the control logic with Yosys onto the kit's cells, `make sim` runs the eight-hit whole-converter transient at typical and prints the codes, and `make check` runs the unit tests and then `signoff run` on every configuration in signoff/.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice, xschem, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is where this first cut stands.

## Documents

- [doc/design_review.rst](doc/design_review.rst): the review's failing cases, their fixes and the tests that cover them.
- [doc/design_notes.rst](doc/design_notes.rst): failures met during design, with cause and fix.
