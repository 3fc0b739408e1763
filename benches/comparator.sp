mt_comp trip-point bench
* ----------------------------------------------------------------------------
* comparator.sp          comparator trip point on its real load
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Device under test and supplies
* ----------------------------------------------------------------------------
x1 vdd 0 inp inn clk outp outn mt_comp

vsupply  vdd       0  {vdd}
vlogic   vdd_logic 0  {vdd}

* ----------------------------------------------------------------------------
* VGA output side as the source
* ----------------------------------------------------------------------------
vcm      cm    0     {vdd - 0.8}
vdp      srcp  cm    dc 0
vdn      srcn  cm    dc 0
rsp      srcp  inp   3.8k
rsn      srcn  inn   3.8k
cinp     inp   0     2p
cinn     inn   0     2p

* ----------------------------------------------------------------------------
* Clock buffer and output loads
* ----------------------------------------------------------------------------
vclk     clk_in 0  pulse(0 {vdd} 3n 1n 1n 499n 1u)
xclk     clk_in 0 0 vdd_logic vdd_logic clk      sky130_fd_sc_hd__buf_2
xloadp   outp   0 0 vdd_logic vdd_logic outp_buf sky130_fd_sc_hd__buf_2
xloadn   outn   0 0 vdd_logic vdd_logic outn_buf sky130_fd_sc_hd__buf_2

* The SR latch starts with outp low, so every trial begins from one state.
.nodeset v(outp)=0 v(outn)={vdd}

.save v(inp) v(inn) v(clk) v(outp) v(outn) v(vdd) i(vsupply)

.control
set num_threads=1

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
* decision > 0 means outp was set, so the input was above the trip point
let side = 0.5 * low
alter vdp dc = $&side
let side = -0.5 * low
alter vdn dc = $&side
tran 0.1n 16n 0 20p
let decision = 0
let idle = 1
let outdiff = v(outp) - v(outn)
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
let outdiff = v(outp) - v(outn)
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
  let outdiff = v(outp) - v(outn)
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
    let vmid = 0.5 * v(vdd)[0]
    meas tran tclock when v(clk)=$&vmid rise=1
    meas tran tout when v(outp)=$&vmid rise=1
    let insum = v(inp) + v(inn)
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
