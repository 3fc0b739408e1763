* ----------------------------------------------------------------------------
* channel_fixture.spice  supply, source and load of the channel
* ----------------------------------------------------------------------------

* The deck drives srcp and srcn, sets vcm_in and source_noise (1 or 0 for the
* source resistors) and instantiates the channel as xchan.

* The build copies carry the wire loads of the nets joined between blocks.
.include "$ROOT/build/netlist/mt_servo.spice"
.include "$ROOT/build/netlist/mt_channel_core.spice"
.include "$ROOT/build/netlist/mt_channel.spice"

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

* ----------------------------------------------------------------------------
* Starting point of the operating point
* ----------------------------------------------------------------------------
* Newton from 0 V swings the VGA outputs by volts, drifts into a slow region
* where the servo OTA's input pair is off, and overshoots the DAC's summing
* node when a trial turns units on.
* At ss, 1.98 V and -40 C that ended in the transient fallback, whose 10 us
* leaves the 8 us injection filter unsettled, so the servo and the DAC start
* near their working point. The deck adds the OTA outputs, whose net names
* differ between the closed and the opened channel.
.nodeset v(xchan.xcore.xservo.sump)={vcm_in}        v(xchan.xcore.xservo.sumn)={vcm_in}
.nodeset v(xchan.xcore.xservo.xota.tail)={vcm_in - 0.55}
.nodeset v(xchan.xcore.xservo.xota.xn)={vdd - 0.74}   v(xchan.xcore.xservo.xota.xp)={vdd - 0.74}
.nodeset v(xchan.xcore.xdac.sum)=1.0
.nodeset v(xchan.xcore.cmp_p)=0                      v(xchan.xcore.cmp_n)={vdd}
.nodeset v(outp)={vdd - 0.75}                        v(outn)={vdd - 0.75}
