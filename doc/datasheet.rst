benign-pixel: 4-bit current-mode pixel ADC
==========================================

benign-pixel converts a held 0 to 1 uA front-end current to a 4-bit code
within 1 us of a hit, for an energy-resolving photon-counting X-ray readout
in IHP SG13G2. Nothing is clocked inside the pixel while it converts. A
current copier holds the input on the hit, and four asynchronous algorithmic
stages resolve one bit each. Every stage doubles its input in a cascoded x2
mirror, steers half the reference in or out by its own decision, and
decides with a Traff current comparator. A stage's completion releases the
next one. The control logic (adc_ctrl) sits in the column periphery on
sg13g2_stdcell. It holds the copier, strobes the bit latches on the 20th
clock edge, registers the decoded code and releases the copier again.

.. code-block:: text

    front end                     pixel                                              column periphery
    iin --> copier --> stage1 --> stage2 --> stage3 --> stage4 --> dump
             cmim      p1 n1 s1   p2 n2 s2   p3 n3 s3   p4 n4
                           \--release--/\--release--/\--release--/
    iref --> refbank: sink, cascode and source lines, half reference into the copier
                      bitlatch x11 (p1..p4, n1..n4, s1..s3) <-- strobe <-- adc_ctrl <-- clk, rst_n, hit
                      copier, stage 1 <-------------------------- hold <--/  --> data[3:0], data_valid, busy

One LSB is 62.5 nA. Code k covers inputs from k to k+1 LSB, so the code
centres sit at (k + 0.5) x 62.5 nA.

Pins
----

Pixel (pixel_adc, transistor level):

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - analog supply and ground
   * - iin
     - input
     - 0 to 1 uA, node at 0.30 to 0.49 V while tracking, 0.15 to 0.60 V in hold
     - front-end current, drawn from the pixel input
   * - iref
     - input
     - 1 uA into the pin
     - reference current, shared by the bank
   * - hold
     - input
     - CMOS, vdd
     - high holds the input and releases stage 1
   * - strobe
     - input
     - CMOS, vdd
     - bit latches transparent while high
   * - p1..p4, n1..n4
     - output
     - CMOS, vdd
     - stage k decided bit 1 (pk) or bit 0 (nk); both low while undecided
   * - s1..s3
     - output
     - CMOS, vdd
     - slow flag: stage k was still undecided when its timer (about 165 ns) ended

The iin levels are those of the copier_hold bench at the code 0 and 15
centres over the four corners (``signoff sim`` at each corner on commit
8a85303), at the end of tracking and, for hold, on the same deck run by hand
to the end of the strobe, 880 ns after hold. In hold the node sits on the
replica diode, and at code 0 it falls through the whole conversion (to
0.15 V at ff_hot).

Column logic (adc_ctrl, sg13g2_stdcell):

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - Pin
     - Direction
     - Level
     - Function
   * - clk
     - input
     - 25 MHz
     - column clock; it never enters the pixel
   * - rst_n
     - input
     - asynchronous, low active
     - clears every register; the copier tracks
   * - hit
     - input
     - asynchronous pulse
     - its rising edge sets hold and busy
   * - p[4:1], n[4:1], s[3:1]
     - input
     - from the bit latches
     - stage decisions and slow flags
   * - hold, strobe
     - output
     - to the pixel column lines
     - see the timing below
   * - data[3:0]
     - output
     - registered
     - the code, valid with data_valid
   * - data_valid
     - output
     - one clock pulse
     - data holds a new code
   * - busy
     - output
     - level
     - high from the hit until three clocks after hold falls; hits are ignored while high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - input current
     - 0 to 1 uA, through the front end's 100 MOhm and 50 fF
   * - reference current
     - 1 uA
   * - column clock
     - 25 MHz

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time after the hit
     - Event
   * - -200 ns and earlier
     - the front-end current is steady by then, because a current still
       moving nearer the hit can read the wrong code
   * - 0
     - hit rises and sets hold and busy at once
   * - up to 10 ns
     - hold reaches the pixel through its column line and the copier holds
   * - about 100 ns
     - stage 1 is released by its own delay after hold
   * - up to about 650 ns
     - the last stage completes (ss, 1.08 V, both temperatures, every code centre)
   * - 840 to 880 ns
     - strobe, one clock wide, on the 20th clock edge after the two-flop synchroniser's output rises
   * - one clock after strobe falls (920 to 960 ns)
     - data[3:0] is registered, data_valid pulses for one clock, hold falls and the copier tracks again
   * - three clocks after hold falls
     - busy falls

The code is registered a whole clock after the latches close, so a decision
made as strobe falls has settled on the column lines before it is read.

A stage that has not decided about 165 ns after its release (153 to 179 ns
over the corners and samples, measured by the model bench in the sign-off
run) latches its slow flag.
The decode keeps the first slow stage's bit (1 if it is still undecided at
the strobe) and fills every later bit with its complement. With no slow
stage, the first stage with neither p nor n reads 1 and the later bits 0.
An input within a fraction of a nA of the 7/8 transition therefore reads 7
or 8, never 4 or 12.

The figure below is one conversion at the code 5 centre at ss, 1.08 V,
0 C, with the copier and stage_p extracted (made by
scripts/plot_conversion.py).

.. image:: conversion_ss_cold.png

Results
-------

The figures below come from the sign-off run of ``.ci/run`` on a clean clone
of commit 3cfb80b (2026-12-24), at tt (1.2 V, 27 C), ss_cold and ss_hot
(1.08 V, 0 and 70 C, wcs passives) and ff_hot (1.32 V, 70 C, bcs passives).
The worst corner is named where it matters. "Transistors" means the converter
on the kit's devices with the copier and stage_p extracted from their
layouts (capacitance only) and the reference bank and bit latches as
schematics with estimated wiring. Every row of the specification is met
except the stretch DNL and the settles-once statement, missed near
transitions.

.. list-table::
   :header-rows: 1
   :widths: 38 18 24 20

   * - Figure
     - Limit
     - Worst
     - From
   * - All 16 code centres, DC sweep of the held converter, every corner
     - 0 wrong codes
     - 0 codes
     - transistors
   * - 8 hits at codes 0 1 3 7 8 12 14 15, converter with logic, every corner
     - 0 wrong codes
     - 0 hits
     - transistors with the synthesised logic
   * - Control edges on pixel lines between hold and strobe
     - 0
     - 0 edges
     - transistors with the synthesised logic
   * - Extra comparator edges, 16 code centres
     - 0
     - 0 edges
     - transistors
   * - Last stage settled before the 800 ns strobe
     - at least 100 ns
     - 153.2 ns (ss_cold)
     - transistors
   * - Hit to data_valid
     - at most 1000 ns
     - 955.8 ns (ss_hot)
     - transistors with the synthesised logic
   * - Power at mid-scale, 1.2 V, 27 C
     - at most 50 uW
     - 44.9 uW
     - transistors
   * - Input-referred noise
     - at most 15 nA rms (stretch 8)
     - 4.58 nA (ss_cold)
     - estimate from .noise
   * - 16 code centres with a 50 mV, 1 ns supply step
     - 0 wrong codes
     - 0 codes (tt, ss_cold, ss_hot)
     - transistors
   * - Traff loop phase margin
     - at least 45 deg
     - 67.3 deg (ff_hot)
     - transistors
   * - First code after supply and reference ramp
     - 0 wrong codes
     - 0 hits; bias lines settle in 3.2 to 3.6 us
     - transistors
   * - DNL, 95th percentile of 200 draws
     - at most 0.5 LSB (stretch 0.25)
     - 0.381 LSB (ss_cold)
     - model
   * - INL, 95th percentile of 200 draws
     - at most 0.75 LSB
     - 0.500 LSB (ss_cold)
     - model
   * - Model against the 1/64 LSB transistor sweep
     - at most 0.15 LSB
     - 0.019 LSB (tt)
     - model and transistors
   * - Logic bench against the model
     - 0 failed checks
     - 0
     - RTL
   * - Outputs unknown after reset
     - 0
     - 0
     - RTL
   * - Flow: routing violations
     - 0
     - 0
     - routed adc_ctrl
   * - Flow: setup and hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 19.1 ns, 0.12 ns
     - routed adc_ctrl

Four of the project's own design rows are not met. A stage near its
decision point can decide on an input that is still settling: at ss_hot
1/16 LSB from the 11/12 transition stage 2's settled comparator output ends
99 mV inside the threshold it crossed, and near a transition a stage's raw
detector output can move more than once at every corner tested, tt included
(the codes still read right). Every stage's input moves after its release
by 1.1 to 2.3 LSB referred to the converter input, against 1/16 LSB, mostly
the hold step still arriving at stage 1 and the residue at later stages.
Some current-path devices keep less than the 50 mV margin above saturation
that the project aims for, by 17 mV at tt and 80 mV at ff_hot, at codes 0
and 15. Each is recorded in the design notes.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Block
     - Area (um2)
     - Source
   * - copier
     - 1537
     - drawn (layout/copier.tcl), measured by ``make layout``
   * - stage_p, one stage
     - 4570.6
     - drawn (layout/stage_p.tcl), measured by ``make layout``; the pixel
       has four
   * - refbank
     - about 4000
     - estimated: 1832 um2 of gate, mostly 24 um long units, at about
       twice that for diffusion and spacing, with its 676 um2 MIM placed over
       the devices
   * - bitlatch
     - about 25 each
     - estimated, eleven in the pixel
   * - pixel_adc
     - about 24000
     - sum of the above; the wiring between blocks is not drawn
   * - adc_ctrl
     - 1778
     - standard-cell area from the OpenROAD flow in the sign-off run (core
       5915 um2 at 30 % utilisation), once per column

The two drawn blocks are shown below (made by scripts/layout_png.py from the
GDS that ``make layout`` writes).

.. image:: copier_layout.png

.. image:: stage_p_layout.png

Linearity
---------

The transfer curve below is the model's against a 1/64 LSB DC sweep of the
stage chain on transistors at tt (the stages released, and stage 1 fed the
way the copier feeds it in hold). The model takes every term from block
simulations made in the same run: each stage's x2 gain, half and steered
Iref terms and decision point from 32 stage copies, its decision time
against overdrive, the copier's held error and the front end's leak. The
largest difference of the 15 transitions is 0.019 LSB in the sign-off run.

.. image:: transfer_curve.png

The spread below comes from 200 converters drawn from one ss_cold mismatch
sample (32 stage copies, each its own draw, with the correlation of each
stage's terms). Codes 7 and 8 carry stage 1's decision point and half
reference and are the widest. Both plots are made by scripts/plot_model.py
from the model bench.

.. image:: linearity_ss_cold.png
