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
* node when a trial turns units on. At ss, 1.98 V and -40 C that ended in the
* transient fallback, whose 10 us leaves the 8 us injection filter unsettled.
* The nodesets below are the typical solution with the integrator in reset,
* written against vdd where a net rides on the supply, and the SR latch of
* mt_comp starts set (cmp_p high). They name only nets inside
* mt_channel_core, which the closed and the opened channel share. trim and
* trim_range add the levels of the control nets that they apply.
*
* Direct Newton iteration stops after ngspice's default of 100 iterations
* (itl1), and an operating point that has not converged by then goes on to
* gmin stepping, which ends in a true DC solution. A limit of 2000 let every
* such operating point, most of those at -40 C, spend 2000 iterations first,
* which took most of the CPU time of the cold runs (see the note on the
* iteration limit of the operating points).
*
* A 1 TOhm shunt on every node (ngspice option rshunt) keeps the Newton
* matrix regular on the high-impedance nodes of the servo (1 MOhm inputs,
* injection gates behind 1 MOhm, MIM plates). Without it the DAC search at
* ss, 1.62 V, -40 C, mismatch sample 5, failed gmin and source stepping at
* one trial code. At 1 TOhm it moves the output by microvolts and adds a
* noise current of 0.13 fA/rtHz a node.
.option itl1=100 rshunt=1e12

* outputs and loads
.nodeset v(outp)={vdd-0.76} v(outn)={vdd-0.76} v(xchan.xcore.xdac.sum)={vdd-0.76}
.nodeset v(xchan.xcore.xvga.sp)=0.33 v(xchan.xcore.xvga.sn)=0.33
.nodeset v(xchan.xcore.xvga.tp)=0.08 v(xchan.xcore.xvga.tn)=0.08

* mt_bias
.nodeset v(xchan.xcore.xbias.nbias)=0.755 v(xchan.xcore.xbias.rsrc)=0.086
.nodeset v(xchan.xcore.xbias.pbias)={vdd-1.21} v(xchan.xcore.xbias.pout)={vdd-1.29}
.nodeset v(xchan.xcore.xbias.kick)=0.02 v(xchan.xcore.xbias.kmid)={vdd-0.22}
.nodeset v(xchan.xcore.vbn)=0.755 v(xchan.xcore.vbp)={vdd-1.29}

* mt_vga_bias
.nodeset v(xchan.xcore.xvbias.bs1)=0.055 v(xchan.xcore.xvbias.pd)={vdd-0.66}
.nodeset v(xchan.xcore.xvbias.d1)=1.08 v(xchan.xcore.xvbias.vx)=0.564
.nodeset v(xchan.xcore.xvbias.pv)={vdd-0.54} v(xchan.xcore.xvbias.rt)=0.082
.nodeset v(xchan.xcore.xvbias.vt)=0.76 v(xchan.xcore.vtail)=0.76
.nodeset v(xchan.xcore.xvbias.dg)=0.735 v(xchan.xcore.vdac)=0.735
.nodeset v(xchan.xcore.vcmi)=0.9

* servo
.nodeset v(xchan.xcore.xservo.xcmfb.cz)={vdd-0.79}
.nodeset v(xchan.xcore.xservo.xcmfb.ref)={vdd-0.755}
.nodeset v(xchan.xcore.xservo.sump)=0.9 v(xchan.xcore.xservo.sumn)=0.9
.nodeset v(xchan.xcore.xservo.xota.xp)={vdd-0.585} v(xchan.xcore.xservo.xota.xn)={vdd-0.585}
.nodeset v(xchan.xcore.xservo.xota.zp)={vdd-0.585} v(xchan.xcore.xservo.xota.zn)={vdd-0.585}
.nodeset v(xchan.xcore.xservo.xota.tail)=0.41 v(xchan.xcore.xservo.xota.vt)=0.6
.nodeset v(xchan.xcore.xservo.xcmfb.sa1)=0.335 v(xchan.xcore.xservo.xcmfb.sa2)=0.335
.nodeset v(xchan.xcore.xservo.xcmfb.sb1)=0.335 v(xchan.xcore.xservo.xcmfb.sb2)=0.335
.nodeset v(xchan.xcore.xservo.xcmfb.taila)=0.225 v(xchan.xcore.xservo.xcmfb.tailb)=0.225

* mt_comp, precharged with its SR latch set
.nodeset v(xchan.xcore.xcomp.lp)={vdd} v(xchan.xcore.xcomp.ln)={vdd}
.nodeset v(xchan.xcore.xcomp.dp)={vdd} v(xchan.xcore.xcomp.dn)={vdd}
.nodeset v(xchan.xcore.xcomp.lp_b)=0 v(xchan.xcore.xcomp.ln_b)=0
.nodeset v(xchan.xcore.xcomp.lp_s)={vdd} v(xchan.xcore.xcomp.ln_s)={vdd}
.nodeset v(xchan.xcore.cmp_p)={vdd} v(xchan.xcore.cmp_n)=0
.nodeset v(xchan.xcore.xcomp.moutp)=0 v(xchan.xcore.xcomp.moutn)=0
