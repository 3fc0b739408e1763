* ----------------------------------------------------------------------------
* channel_fixture.spice  supply, source and load of the channel
* ----------------------------------------------------------------------------

* The deck drives srcp and srcn, sets source_noise (1 or 0 for the source
* resistors) and instantiates the channel.

.include "$ROOT/spice/mt_servo.spice"
.include "$ROOT/spice/mt_channel_core.spice"
.include "$ROOT/spice/mt_channel.spice"

* supply
vdd vdd 0 {vdd}

* mixer output: 500 Ohm and 2 pF a side
rsp srcp inp 500 noisy={source_noise}
rsn srcn inn 500 noisy={source_noise}
cip inp 0 2p
cin inn 0 2p

* next stage: 2 pF a side
clp outp 0 2p
cln outn 0 2p
