mt_bias start-up bench
* ----------------------------------------------------------------------------
* startup.sp             bias start-up from two dead states and a ramp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
* x1 and x3 start with the supply already up, x2 on a 1 ms ramp from 0 V,
* and x4 (the VGA tail and DAC reference) runs from the vbn of x1
x1 vdd      0 vbn      vbp      mt_bias
x2 vramp    0 vbn_ramp vbp_ramp mt_bias
x3 vdd_zero 0 vbn_zero vbp_zero mt_bias

x4 vdd_ref 0 vcm vcm vbn vtail vcmi vdac mt_vga_bias

vsupply  vdd        0  {vdd}
vcm      vcm        0  0.9
vref     vdd_ref    0  {vdd}
vzero    vdd_zero   0  {vdd}
vload    vdd_load   0  {vdd}
vramp    vramp      0  pwl(0 0 1m {vdd})
vrload   vramp_load 0  pwl(0 0 1m {vdd})

* ----------------------------------------------------------------------------
* Channel mirror gates as loads
* ----------------------------------------------------------------------------
.subckt bias_load supply vbn vbp
Xtailp  supply vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xtailn  supply vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xdac    supply vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=12 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xota    supply vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xotap   0 vbp supply supply sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xcmfbp  0 vbp supply supply sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends

xload      vdd_load   vbn      vbp      bias_load
xload_ramp vramp_load vbn_ramp vbp_ramp bias_load
xload_zero vdd_load   vbn_zero vbp_zero bias_load

* ----------------------------------------------------------------------------
* Dead state
* ----------------------------------------------------------------------------
* In x1 every device starts with zero gate drive, so the p-side nodes start
* at the supply. A p-mirror gate at 0 V switches the core on by itself, which
* x3 covers with every bias node at 0 V and the supply already up.
.ic v(x1.nbias)=0 v(x1.rsrc)=0 v(x1.kick)=0 v(x1.kmid)=0 v(vbn)=0
.ic v(x1.pbias)={vdd} v(x1.pout)={vdd} v(vbp)={vdd}
.ic v(x2.nbias)=0 v(x2.rsrc)=0 v(x2.kick)=0 v(x2.kmid)=0 v(vbn_ramp)=0
.ic v(x2.pbias)=0 v(x2.pout)=0 v(vbp_ramp)=0
* x4 hangs on the vbn of x1 with its p-side gates at the supply
.ic v(x4.pd)={vdd} v(x4.pv)={vdd} v(x4.d1)=0 v(x4.vx)=0 v(x4.bs1)=0
.ic v(x4.vt)=0 v(vtail)=0 v(x4.dg)=0 v(vdac)=0
.ic v(x3.nbias)=0 v(x3.rsrc)=0 v(x3.kick)=0 v(x3.kmid)=0 v(vbn_zero)=0
.ic v(x3.pbias)=0 v(x3.pout)=0 v(vbp_zero)=0

.save @m.x1.xmref.msky130_fd_pr__nfet_01v8[id] @m.x2.xmref.msky130_fd_pr__nfet_01v8[id]
.save @m.x3.xmref.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xmsu.msky130_fd_pr__nfet_01v8[id] @m.x2.xmsu.msky130_fd_pr__nfet_01v8[id]
.save @m.x3.xmsu.msky130_fd_pr__nfet_01v8[id]
.save @m.x4.xmr.msky130_fd_pr__nfet_01v8[id]
.save i(vsupply) i(vramp) v(vbn) v(vbp) v(vbn_ramp) v(vbp_ramp) v(vbn_zero) v(vbp_zero)

.control
set num_threads=1
tran 1u 1.1m uic

* ----------------------------------------------------------------------------
* Settled values
* ----------------------------------------------------------------------------
* A failed meas keeps the value set here. The limits sit far outside any
* real current, so a dead core with a leakage of either sign still reports.
let iref_dead = -1
let iref_ramp = -1
let iref_zero = -1
let su_dead = 1
let su_ramp = 1
let su_zero = 1
let ibias_dead = 1
let iref_vga = -1
meas tran iref_dead  avg @m.x1.xmref.msky130_fd_pr__nfet_01v8[id] from=1.05m to=1.1m
meas tran iref_ramp  avg @m.x2.xmref.msky130_fd_pr__nfet_01v8[id] from=1.05m to=1.1m
meas tran iref_zero  avg @m.x3.xmref.msky130_fd_pr__nfet_01v8[id] from=1.05m to=1.1m
meas tran su_dead    avg @m.x1.xmsu.msky130_fd_pr__nfet_01v8[id]  from=1.05m to=1.1m
meas tran su_ramp    avg @m.x2.xmsu.msky130_fd_pr__nfet_01v8[id]  from=1.05m to=1.1m
meas tran su_zero    avg @m.x3.xmsu.msky130_fd_pr__nfet_01v8[id]  from=1.05m to=1.1m
meas tran ibias_dead avg i(vsupply) from=1.05m to=1.1m
meas tran iref_vga   avg @m.x4.xmr.msky130_fd_pr__nfet_01v8[id] from=1.05m to=1.1m

if iref_dead < -0.5 | iref_ramp < -0.5 | iref_zero < -0.5
  echo startup: reference measurement failed
  quit 1
end
if iref_vga < -0.5
  echo startup: tail reference measurement failed
  quit 1
end
if su_dead > 0.5 | su_ramp > 0.5 | su_zero > 0.5 | ibias_dead > 0.5
  echo startup: start-up or supply measurement failed
  quit 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* smallest reference and largest start-up leakage of the three cases
let iref_ua = 1e6 * iref_dead
if iref_ramp < iref_dead
  let iref_ua = 1e6 * iref_ramp
end
if 1e6 * iref_zero < iref_ua
  let iref_ua = 1e6 * iref_zero
end
let startup_off_ua = 1e6 * abs(su_dead)
if 1e6 * abs(su_ramp) > startup_off_ua
  let startup_off_ua = 1e6 * abs(su_ramp)
end
if 1e6 * abs(su_zero) > startup_off_ua
  let startup_off_ua = 1e6 * abs(su_zero)
end
let ibias_ua = -1e6 * ibias_dead
echo "iref_ua = $&iref_ua"
echo "startup_off_ua = $&startup_off_ua"
let vga_ref_ua = 1e6 * iref_vga
echo "ibias_ua = $&ibias_ua"
echo "vga_ref_ua = $&vga_ref_ua"
quit 0
.endc
.end
