* pixel_adc: copier, reference bank, four stages and the bit latches

.subckt pixel_adc vdd vss iin iref hold strobe p4 p3 p2 p1 n4 n3 n2 n1 s3 s2 s1

* reference bank and copier
xbank vdd vss iref half nb nc pb pc refbank
xcopier vdd vss iin in1 hold half nb nc pb pc copier

* stages, one cell; stages 2 and 4 see the residue with the opposite sign,
* so their p output is bit 0 and goes to the n latch
xstage1 vdd vss in1 in2 dump1 dp1 dn1 ds1 hold done1 nb nc pb pc stage_p
xstage2 vdd vss in2 in3 dump2 dn2 dp2 ds2 done1 done2 nb nc pb pc stage_p
xstage3 vdd vss in3 in4 dump3 dp3 dn3 ds3 done2 done3 nb nc pb pc stage_p
xstage4 vdd vss in4 dump4 dump4 dn4 dp4 ds4 done3 done4 nb nc pb pc stage_p

* bit latches and slow flags
xlatchp1 vdd vss dp1 strobe p1 bitlatch
xlatchn1 vdd vss dn1 strobe n1 bitlatch
xlatchp2 vdd vss dp2 strobe p2 bitlatch
xlatchn2 vdd vss dn2 strobe n2 bitlatch
xlatchp3 vdd vss dp3 strobe p3 bitlatch
xlatchn3 vdd vss dn3 strobe n3 bitlatch
xlatchp4 vdd vss dp4 strobe p4 bitlatch
xlatchn4 vdd vss dn4 strobe n4 bitlatch
xlatchs1 vdd vss ds1 strobe s1 bitlatch
xlatchs2 vdd vss ds2 strobe s2 bitlatch
xlatchs3 vdd vss ds3 strobe s3 bitlatch

* wiring between the blocks, estimated: the pixel is not drawn, and the copier's
* and stages' own wiring comes from their extracted layouts
xwire_in1 in1 vss cparasitic c=8f
xwire_in2 in2 vss cparasitic c=5f
xwire_in3 in3 vss cparasitic c=5f
xwire_in4 in4 vss cparasitic c=5f
xwire_hold hold vss cparasitic c=15f
xwire_strobe strobe vss cparasitic c=15f
xwire_done1 done1 vss cparasitic c=4f
xwire_done2 done2 vss cparasitic c=4f
xwire_done3 done3 vss cparasitic c=4f
xwire_nb nb vss cparasitic c=20f
xwire_nc nc vss cparasitic c=20f
xwire_iref iref vss cparasitic c=20f
xwire_pb pb vss cparasitic c=20f
xwire_pc pc vss cparasitic c=20f
xwire_dp1 dp1 vss cparasitic c=3f
xwire_dn1 dn1 vss cparasitic c=3f
xwire_dp2 dp2 vss cparasitic c=3f
xwire_dn2 dn2 vss cparasitic c=3f
xwire_dp3 dp3 vss cparasitic c=3f
xwire_dn3 dn3 vss cparasitic c=3f
xwire_dp4 dp4 vss cparasitic c=3f
xwire_dn4 dn4 vss cparasitic c=3f
xwire_ds1 ds1 vss cparasitic c=3f
xwire_ds2 ds2 vss cparasitic c=3f
xwire_ds3 ds3 vss cparasitic c=3f
.ends pixel_adc
