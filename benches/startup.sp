mt_bias start-up bench
* ----------------------------------------------------------------------------
* startup.sp             bias start-up, dead state and supply ramp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
* x1 starts with the supply already up, x2 on a 1 ms ramp from 0 V
x1 vdd 0 vbn vbp mt_bias
x2 vramp 0 vbn_ramp vbp_ramp mt_bias

vsupply  vdd      0  {vdd}
vload    vdd_load 0  {vdd}
vramp    vramp    0  pwl(0 0 1m {vdd})
vrload   vramp_load 0 pwl(0 0 1m {vdd})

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

* ----------------------------------------------------------------------------
* Dead state
* ----------------------------------------------------------------------------
* Every device starts with zero gate drive. The p-side nodes start at the
* supply, because 0 V on a p-mirror gate would switch the core on by itself.
.ic v(x1.nbias)=0 v(x1.rsrc)=0 v(x1.kick)=0 v(vbn)=0
.ic v(x1.pbias)={vdd} v(x1.pout)={vdd} v(vbp)={vdd}
.ic v(x2.nbias)=0 v(x2.rsrc)=0 v(x2.kick)=0 v(vbn_ramp)=0
.ic v(x2.pbias)=0 v(x2.pout)=0 v(vbp_ramp)=0

.save @m.x1.xmref.msky130_fd_pr__nfet_01v8[id] @m.x2.xmref.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xmsu.msky130_fd_pr__nfet_01v8[id] @m.x2.xmsu.msky130_fd_pr__nfet_01v8[id]
.save i(vsupply) i(vramp) v(vbn) v(vbp) v(vbn_ramp) v(vbp_ramp)

.control
set num_threads=1
tran 1u 1.1m uic

* ----------------------------------------------------------------------------
* Settled values
* ----------------------------------------------------------------------------
* a failed meas keeps the value set here
let iref_dead = -1
let iref_ramp = -1
let su_dead = 1
let su_ramp = 1
let ibias_dead = 1
meas tran iref_dead  avg @m.x1.xmref.msky130_fd_pr__nfet_01v8[id] from=1.05m to=1.1m
meas tran iref_ramp  avg @m.x2.xmref.msky130_fd_pr__nfet_01v8[id] from=1.05m to=1.1m
meas tran su_dead    avg @m.x1.xmsu.msky130_fd_pr__nfet_01v8[id]  from=1.05m to=1.1m
meas tran su_ramp    avg @m.x2.xmsu.msky130_fd_pr__nfet_01v8[id]  from=1.05m to=1.1m
meas tran ibias_dead avg i(vsupply) from=1.05m to=1.1m

if iref_dead < 0 | iref_ramp < 0 | su_dead > 0.5 | su_ramp > 0.5 | ibias_dead > 0.5
  echo startup: measurement failed
  quit 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let iref_ua = 1e6 * iref_dead
if iref_ramp < iref_dead
  let iref_ua = 1e6 * iref_ramp
end
let startup_off_ua = 1e6 * abs(su_dead)
if abs(su_ramp) > abs(su_dead)
  let startup_off_ua = 1e6 * abs(su_ramp)
end
let ibias_ua = -1e6 * ibias_dead
echo "iref_ua = $&iref_ua"
echo "startup_off_ua = $&startup_off_ua"
echo "ibias_ua = $&ibias_ua"
quit 0
.endc
.end
