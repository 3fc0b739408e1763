mt_comp trip-point bench
* ----------------------------------------------------------------------------
* comparator.sp          comparator trip point on its real load
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* VGA for the common mode
* ----------------------------------------------------------------------------
* During the trim the comparator sits on the VGA outputs at 16 dB, with the
* DAC at zero magnitude and the integrator in reset holding the injection
* gates at the sensed input common mode. The VGA and its bias alone set that
* common mode (the DAC draws nothing and the integrator's 1 MOhm inputs take
* about 0.1 uA), so the rest of the channel is left out. The VGA stays in every
* trial, because ngspice's .if cannot drop it: any .if makes the kit's model
* files lose their parameters.
.param vcm_in = 0.9

vdd   vdd  0 {vdd}
vsp   srcp 0 {vcm_in}
vsn   srcn 0 {vcm_in}
rsp   srcp inp 500
rsn   srcn inn 500
cip   inp  0 2p
cin   inn  0 2p

xbias  vdd 0 vbn vbp mt_bias
xvbias vdd 0 inp inn vbn vtail vcmi vdac mt_vga_bias
xvga   vdd 0 inp inn outp outn vcmi vcmi vdd vdd vdd vdd vtail mt_vga
clp   outp 0 2p
cln   outn 0 2p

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
* A nodeset is not enough at ff, 1.98 V and -40 C, where the operating point
* settles with the latch set, so the state is held with .ic.
.ic v(latch_p)=0 v(latch_n)={vdd}

.save v(comp_inp) v(comp_inn) v(clk) v(latch_p) v(latch_n) v(vdd_comp) i(vsupply)
.save v(vdd) v(outp) v(outn)

.control
set num_threads=1
set strict_errorhandling
optran 1 1 1 0 10u 0

* ----------------------------------------------------------------------------
* Common mode from the VGA
* ----------------------------------------------------------------------------
op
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
