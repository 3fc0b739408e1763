mt_comp trip-point bench
* ----------------------------------------------------------------------------
* comparator.sp          comparator trip point on its real load
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Channel for the common mode
* ----------------------------------------------------------------------------
* The whole channel at 16 dB with the integrator in reset, as during the
* trim, sets the common mode of the trip point. It stays in the circuit for
* every trial, because ngspice's .if cannot drop it here: any .if makes the
* kit's model files lose their parameters.
.param vcm_in       = 0.9
.param source_noise = 1

vsp srcp 0 {vcm_in}
vsn srcn 0 {vcm_in}

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/static_control.spice"

xchan vdd 0 inp inn outp outn
+ gsel_in0 gsel_in1 gsel_in2 gsel_in3
+ dac_in0 dac_in1 dac_in2 dac_in3 dac_in4 dac_in5
+ rst_in strobe_in cmp mt_channel

.nodeset v(xchan.ota_op)={vcm_in} v(xchan.ota_on)={vcm_in}

* ----------------------------------------------------------------------------
* Device under test and supplies
* ----------------------------------------------------------------------------
x1 vdd_comp 0 comp_inp comp_inn clk latch_p latch_n mt_comp

vsupply  vdd_comp  0  {vdd}
vlogic   vdd_logic 0  {vdd}

* ----------------------------------------------------------------------------
* VGA output side as the source
* ----------------------------------------------------------------------------
vcm      cm    0     {vdd - 0.8}
vdp      drvp  cm    dc 0
vdn      drvn  cm    dc 0
rsp_comp drvp  comp_inp 3.8k
rsn_comp drvn  comp_inn 3.8k
cinp     comp_inp 0  2p
cinn     comp_inn 0  2p

* ----------------------------------------------------------------------------
* Clock buffer and output loads
* ----------------------------------------------------------------------------
vclk     clk_in 0  pulse(0 {vdd} 3n 1n 1n 499n 1u)
xclk     clk_in  0 0 vdd_logic vdd_logic clk        sky130_fd_sc_hd__buf_2
xloadp   latch_p 0 0 vdd_logic vdd_logic latch_p_buf sky130_fd_sc_hd__buf_2
xloadn   latch_n 0 0 vdd_logic vdd_logic latch_n_buf sky130_fd_sc_hd__buf_2

* The SR latch starts with latch_p low, so every trial begins from one state.
.nodeset v(latch_p)=0 v(latch_n)={vdd}

.save v(comp_inp) v(comp_inn) v(clk) v(latch_p) v(latch_n) v(vdd_comp) i(vsupply)
.save v(vdd) v(outp) v(outn) v(xchan.xcore.int_rst)
.save v(xchan.xcore.gsel0) v(xchan.xcore.gsel1) v(xchan.xcore.gsel2) v(xchan.xcore.gsel3)
.save v(xchan.xcore.dac0) v(xchan.xcore.dac1) v(xchan.xcore.dac2) v(xchan.xcore.dac3)
.save v(xchan.xcore.dac4) v(xchan.xcore.dac5)

.control
set num_threads=1
set strict_errorhandling
optran 1 1 1 0 10u 0

* ----------------------------------------------------------------------------
* Common mode from the channel
* ----------------------------------------------------------------------------
op
let vhi = v(vdd)
let wrong = abs(v(xchan.xcore.int_rst) - vhi) gt 0.1 * vhi
foreach k 0 1 2 3
  let wrong = wrong + (abs(v(xchan.xcore.gsel$k) - vhi) gt 0.1 * vhi)
end
foreach k 0 1 2 3 4
  let wrong = wrong + (v(xchan.xcore.dac$k) gt 0.1 * vhi)
end
let wrong = wrong + (abs(v(xchan.xcore.dac5) - vhi) gt 0.1 * vhi)
if wrong gt 0
  echo "error: channel control nets do not read back as 16 dB, DAC code 32, integrator in reset"
  quit 1
end
let channel_cm_v = (v(outp) + v(outn)) / 2
echo "channel_cm_v = $&channel_cm_v"
alter vcm dc = $&channel_cm_v
destroy all

* results that outlive each transient are made before the first one
* The bracket is uneven so that no trial lands on exactly 0 V, where a
* comparator without mismatch stays metastable.
let low = -40e-3
let high = 41e-3
let side = 0
let trial = 0
let idle_ua = -1
let decision_low = 0
let decision_high = 0
let delay = -1
let trip_cm = -1

* ----------------------------------------------------------------------------
* Bracket
* ----------------------------------------------------------------------------
* decision > 0 means latch_p was set, so the input was above the trip point
let side = 0.5 * low
alter vdp dc = $&side
let side = -0.5 * low
alter vdn dc = $&side
tran 0.1n 16n 0 20p
let decision = 0
let idle = 1
let outdiff = v(latch_p) - v(latch_n)
meas tran decision find outdiff at=15n
meas tran idle avg i(vsupply) from=1n to=2.8n
let decision_low = decision
let idle_ua = -1e6 * idle
destroy all

let side = 0.5 * high
alter vdp dc = $&side
let side = -0.5 * high
alter vdn dc = $&side
tran 0.1n 16n 0 20p
let decision = 0
let outdiff = v(latch_p) - v(latch_n)
meas tran decision find outdiff at=15n
let decision_high = decision
destroy all

if decision_low > -0.5 | decision_high < 0.5 | idle_ua < -1e5
  echo comparator: no trip point inside the bracket
  quit 1
end

* ----------------------------------------------------------------------------
* Binary search to 0.1 mV
* ----------------------------------------------------------------------------
while high - low > 0.08e-3
  let trial = 0.5 * (low + high)
  let side = 0.5 * trial
  alter vdp dc = $&side
  let side = -0.5 * trial
  alter vdn dc = $&side
  tran 0.1n 16n 0 20p
  let decision = 0
  let outdiff = v(latch_p) - v(latch_n)
  meas tran decision find outdiff at=15n
  if abs(decision) < 0.5
    echo comparator: no decision at $&trial V
    quit 1
  end
  if decision > 0
    let high = trial
    let tclock = -1
    let tout = -1
    let cm_edge = -1
    let vmid = 0.5 * v(vdd_comp)[0]
    meas tran tclock when v(clk)=$&vmid rise=1
    meas tran tout when v(latch_p)=$&vmid rise=1
    let insum = v(comp_inp) + v(comp_inn)
    meas tran cm_edge find insum when v(clk)=$&vmid rise=1
    let delay = tout - tclock
    let trip_cm = 0.5 * cm_edge
  else
    let low = trial
  end
  destroy all
end

if delay <= 0 | trip_cm <= 0
  echo comparator: no delay or common mode measured at the trip
  quit 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let offset_mv = 500 * (low + high)
let trip_cm_v = trip_cm
let decision_ns = 1e9 * delay
echo "offset_mv = $&offset_mv"
echo "trip_cm_v = $&trip_cm_v"
echo "decision_ns = $&decision_ns"
echo "idle_ua = $&idle_ua"
quit 0
.endc
.end
