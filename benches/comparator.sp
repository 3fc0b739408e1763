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
vclk     clk_in 0  pulse(0 {vdd} 0.2n 1n 1n 499n 1u)
xclk     clk_in  0 0 vdd_logic vdd_logic clk        sky130_fd_sc_hd__buf_2
xloadp   latch_p 0 0 vdd_logic vdd_logic latch_p_buf sky130_fd_sc_hd__buf_2
xloadn   latch_n 0 0 vdd_logic vdd_logic latch_n_buf sky130_fd_sc_hd__buf_2

* The SR latch starts with latch_p low, so every trial begins from one state.
* A nodeset is not enough at ff, 1.98 V and -40 C, where the operating point
* settles with the latch set, so the state is held with .ic.
.ic v(latch_p)=0 v(latch_n)={vdd}

* The vectors are saved from the control block, because `delete all`, which
* clears a trial's stop condition, clears the saves as well.

.control
set num_threads=1
set strict_errorhandling
optran 1 1 1 0 10u 0
save v(vdd) v(outp) v(outn)

* ----------------------------------------------------------------------------
* Common mode from the VGA
* ----------------------------------------------------------------------------
op
let channel_cm_v = (v(outp) + v(outn)) / 2
echo "channel_cm_v = $&channel_cm_v"
alter vcm dc = $&channel_cm_v
destroy all

* results that outlive each transient are made before the first one
let low = -4.5625e-3
let high = 5.5625e-3
let low_known = 0
let high_known = 0
* compose reads "-a -b" as one difference, so the lower edges are negated
compose lower_edges values 4.5625e-3 9.625e-3 19.75e-3 40e-3
let lower_edges = -lower_edges
compose upper_edges values 5.5625e-3 10.625e-3 20.75e-3 41e-3
let lower_next = 1
let upper_next = 1
let level = 0
let midpoint = 0
let side = 0
let idle_ua = -1
let delay = -1
let trip_cm = -1

* ----------------------------------------------------------------------------
* Search to 0.1 mV
* ----------------------------------------------------------------------------
* The trials lie on the nodes of a bisection from -40 to +41 mV, uneven so
* that no trial lands on exactly 0 V, where a comparator without mismatch
* stays metastable. The search starts inside -4.5625 to +5.5625 mV and tries
* an edge that no trial has decided once the interval is below 0.1 mV. An
* edge on the wrong side moves the bracket out to the next node of the full
* bisection (-9.625, -19.75 and -40 mV, or +10.625, +20.75 and +41 mV), so
* every sample ends on the figure of the full bisection.
*
* The clock starts to rise at 0.2 ns and the step cap is 20 ps. A 50 ps cap
* moved trip points by up to 0.32 mV (ff, 30 samples). A resolved StrongARM
* draws only leakage, so each trial stops at the first time point after
* 2.2 ns at which the comparator draws less than 10 uA, 3 to 6 ns into the
* run; the time points up to there are those of a run to 7.7 ns. A trial
* whose latch then sits between the rails runs again to 7.7 ns without the
* stop. A decision near the trip point can regenerate for longer, and a
* latch_p still low then looks like a decision below, so a trial whose
* comparator still draws more than 10 uA, or whose latch sits between the
* rails, at 7.2 ns runs again to 12.7 ns. The idle current is the first
* trial's supply current at its operating point, with the clock low.

* decision > 0 means latch_p was set, so the input was above the trip point
while high - low > 0.08e-3 | low_known < 0.5 | high_known < 0.5
  let midpoint = high - low gt 0.08e-3
  let level = midpoint * 0.5 * (low + high) + (1 - midpoint) * ((low_known gt 0.5) * high + (low_known lt 0.5) * low)
  let side = 0.5 * level
  alter vdp dc = $&side
  let side = -0.5 * level
  alter vdn dc = $&side
  delete all
  save v(comp_inp) v(comp_inn) v(clk) v(latch_p) v(latch_n) v(vdd_comp) i(vsupply)
  stop when time > 2.2n when i(vsupply) > -10u
  tran 0.1n 7.7n 0 20p
  let outdiff = v(latch_p) - v(latch_n)
  let last = length(time) - 1
  let stopped = time[last] lt 7.6n
  let decision = outdiff[last]
  let current = i(vsupply)[last]
  if stopped < 0.5
    meas tran decision find outdiff at=7.2n
    meas tran current find i(vsupply) at=7.2n
  end
  if stopped > 0.5 & (abs(decision) < 0.9 * v(vdd_comp)[0] | abs(current) > 10e-6)
    delete all
    save v(comp_inp) v(comp_inn) v(clk) v(latch_p) v(latch_n) v(vdd_comp) i(vsupply)
    destroy all
    tran 0.1n 7.7n 0 20p
    let outdiff = v(latch_p) - v(latch_n)
    meas tran decision find outdiff at=7.2n
    meas tran current find i(vsupply) at=7.2n
  end
  if abs(decision) < 0.9 * v(vdd_comp)[0] | abs(current) > 10e-6
    delete all
    save v(comp_inp) v(comp_inn) v(clk) v(latch_p) v(latch_n) v(vdd_comp) i(vsupply)
    destroy all
    tran 0.1n 12.7n 0 20p
    let decision = 0
    let outdiff = v(latch_p) - v(latch_n)
    meas tran decision find outdiff at=12.2n
  end
  if abs(decision) < 0.5
    echo comparator: no decision at $&level V
    quit 1
  end
  if idle_ua lt 0
    let idle_ua = -1e6 * i(vsupply)[0]
  end
  if decision > 0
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
  end

  * move the bracket, or past an edge that decided the other way
  if midpoint > 0.5
    if decision > 0
      let high = level
      let high_known = 1
    else
      let low = level
      let low_known = 1
    end
  else
    if low_known < 0.5
      if decision < 0
        let low_known = 1
      else
        if lower_next > 3
          echo comparator: no trip point inside the bracket
          quit 1
        end
        let high = low
        let high_known = 1
        let low = lower_edges[lower_next]
        let lower_next = lower_next + 1
      end
    else
      if decision > 0
        let high_known = 1
      else
        if upper_next > 3
          echo comparator: no trip point inside the bracket
          quit 1
        end
        let low = high
        let low_known = 1
        let high = upper_edges[upper_next]
        let upper_next = upper_next + 1
      end
    end
  end
  destroy all
end

if delay <= 0 | trip_cm <= 0 | idle_ua < -1e5
  echo comparator: no delay, common mode or idle current measured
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
