* pixel_adc: copier, reference bank, four stages and the bit latches

.subckt pixel_adc vdd vss iin iref hold strobe p4 p3 p2 p1 n4 n3 n2 n1

* reference bank and copier
xbank vdd vss iref in1 nb pb pc refbank
xcopier vdd vss iin in1 hold nb iref pb pc copier

* stages, alternating mirror polarity
xstage1 vdd vss in1 in2 dump1 dp1 dn1 hold done1 nb iref pb pc stage_p
xstage2 vdd vss in2 in3 dump2 dp2 dn2 done1 done2 nb iref pb pc stage_n
xstage3 vdd vss in3 in4 dump3 dp3 dn3 done2 done3 nb iref pb pc stage_p
xstage4 vdd vss in4 dump4 dump4 dp4 dn4 done3 done4 nb iref pb pc stage_n

* bit latches
xlatchp1 vdd vss dp1 strobe p1 bitlatch
xlatchn1 vdd vss dn1 strobe n1 bitlatch
xlatchp2 vdd vss dp2 strobe p2 bitlatch
xlatchn2 vdd vss dn2 strobe n2 bitlatch
xlatchp3 vdd vss dp3 strobe p3 bitlatch
xlatchn3 vdd vss dn3 strobe n3 bitlatch
xlatchp4 vdd vss dp4 strobe p4 bitlatch
xlatchn4 vdd vss dn4 strobe n4 bitlatch

* estimated wiring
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
xwire_nc iref vss cparasitic c=20f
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

.ends pixel_adc
