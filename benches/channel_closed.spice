* ----------------------------------------------------------------------------
* channel_closed.spice   the channel with its loops closed, as xchan
* ----------------------------------------------------------------------------

* Included after the channel fixture by every deck of the closed channel. The
* loops deck opens the channel at mt_channel_core's port pairs instead.
xchan vdd 0 inp inn outp outn
+ gsel_in0 gsel_in1 gsel_in2 gsel_in3
+ dac_in0 dac_in1 dac_in2 dac_in3 dac_in4 dac_in5
+ rst_in strobe_in cmp mt_channel

* Starting point on the nets that mt_channel joins, from the same typical
* solution as the fixture's. They exist only in the closed channel, and a
* nodeset on a missing net stops a deck that sets strict_errorhandling.
.nodeset v(xchan.cmc)={vdd-0.79}
.nodeset v(xchan.ota_op)=0.9 v(xchan.ota_on)=0.9 v(xchan.inj_p)=0.9 v(xchan.inj_n)=0.9
