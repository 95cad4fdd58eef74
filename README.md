# benign-pixel

benign-pixel is a 4-bit current-mode pixel ADC for an energy-resolving photon-counting X-ray readout in IHP SG13G2. A cascoded current copier holds the front end's 0 to 1 uA current when a hit arrives, and four asynchronous algorithmic stages resolve it one bit each. Each stage doubles its input in a cascoded x2 mirror, subtracts or adds half the 1 uA reference by its own decision, and decides with a Traff current comparator. A stage's completion releases the next one, so no clock or control line moves inside the pixel between hold and strobe. Conversion control sits in the column periphery on sg13g2_stdcell and strobes the bit latches on the 20th clock edge.

```
 front end                     pixel                                                column periphery
 iin ─► copier ─► stage1 ─► stage2 ─► stage3 ─► stage4 ─► dump
         cmim     p1 n1     p2 n2     p3 n3     p4 n4
                   └release──┘└release─┘└release─┘
 iref ─► refbank: unit, cascode and half-reference lines to every block
                  bitlatch x8 (p1..p4, n1..n4) ◄── strobe ◄── adc_ctrl ◄── clk, rst_n, hit
                  copier, stage 1 ◄─────────────── hold ◄───┘ ──► data[3:0], data_valid, busy
```

## Results

First cut on transistors at typical (1.2 V, 27 C), schematics with estimated wiring. The table is filled from the sign-off run's spec/table.md and names that run. Rows not met stand in [signoff/pending](signoff/pending) with their reasons.

RESULTS_TABLE

## Blocks

| Block | Source | Contents |
|---|---|---|
| copier | cells/copier.sch | cascoded NMOS memory transistor, 218 fF cap_cmim hold, charge-cancelled sample switch, output cascode, replica diode for the input in hold |
| stage_p, stage_n | cells/stage_p.sch, cells/stage_n.sch | x2 mirror of 1+2+2 units (PMOS low-voltage cascode, NMOS stacked cascode), 2·Ib sinks, steered half references, residue release and dump, Traff comparator with balance switch, release delay and skewed output inverters |
| refbank | cells/refbank.sch | 1 uA reference diode, unit and cascode gate lines, half reference into stage 1 |
| bitlatch | cells/bitlatch.sch | static latch, open while strobe is high, drives the column line |
| pixel_adc | spice/pixel_adc.spice | the converter, with estimated wire capacitance |
| adc_ctrl | rtl/adc_ctrl.sv | hold, strobe, decode, data_valid and busy |

## Use

Set-up and the main job on a fresh machine (installs what it needs, builds from source, signs off):

    bash .ci/run

The tests alone, once built:

    make check

`make` builds the cell netlists with xschem and the control logic with Yosys onto the kit's cells, `make sim` runs the eight-hit whole-converter transient at typical and prints the codes, and `make check` runs the unit tests and then `signoff run` on every configuration in signoff/.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice, xschem, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is where this first cut stands.

## Documents

- [doc/design_review.rst](doc/design_review.rst): the review's failing cases, their fixes and the tests that cover them.
- [doc/design_notes.rst](doc/design_notes.rst): failures met during design, with cause and fix.
