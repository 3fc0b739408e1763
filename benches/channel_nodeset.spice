* ----------------------------------------------------------------------------
* channel_nodeset.spice  starting point for operating points of the channel
* ----------------------------------------------------------------------------

* Without these the operating point at cold corners fails Newton and gmin
* stepping and falls back to a transient solution, which leaves the SR latch
* of mt_comp metastable. Values are the typical solution, those that ride on
* the supply written against vdd. The latch starts with cmp_p high.
* The trim benches include this after the channel fixture, and its values
* take over where both name a net.
.option itl1=2000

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
.nodeset v(xchan.cmc)={vdd-0.79} v(xchan.xcore.xservo.xcmfb.cz)={vdd-0.79}
.nodeset v(xchan.xcore.xservo.xcmfb.ref)={vdd-0.755}
.nodeset v(xchan.ota_op)=0.9 v(xchan.ota_on)=0.9 v(xchan.inj_p)=0.9 v(xchan.inj_n)=0.9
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
