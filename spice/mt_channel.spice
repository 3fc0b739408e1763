* ----------------------------------------------------------------------------
* mt_channel.spice       Mastertrim channel with its loops closed
* ----------------------------------------------------------------------------

.subckt mt_channel vdd vss inp inn outp outn
+ gsel_in0 gsel_in1 gsel_in2 gsel_in3
+ dac_in0 dac_in1 dac_in2 dac_in3 dac_in4 dac_in5
+ rst_in strobe_in cmp

xcore vdd vss inp inn outp outn
+ gsel_in0 gsel_in1 gsel_in2 gsel_in3
+ dac_in0 dac_in1 dac_in2 dac_in3 dac_in4 dac_in5
+ rst_in strobe_in cmp
+ ota_op ota_on ota_op ota_on cmc cmc inj_p inj_n inj_p inj_n
+ mt_channel_core

.ends mt_channel
