Mastertrim vga testbench: input-referred noise of the VGA core at 16 dB
* ----------------------------------------------------------------------------
* vga.sp                 VGA core noise with its bias and next-stage load
* ----------------------------------------------------------------------------

* The core sees what the channel hangs on it: the servo integrator (held in
* reset, so that its amplifier keeps the injection gates at the common mode
* it gives them), the DAC at zero magnitude, the comparator and 2 pF a side.
.param vcm_in       = 0.9
.param source_noise = 0

.include "$ROOT/spice/mt_servo.spice"

* supply
vdd vdd 0 {vdd}

* one differential source, so that ngspice refers the noise to the
* differential input
vin  diff 0 dc 0 ac 1
vcm  cm_ref 0 {vcm_in}
esp  srcp cm_ref diff 0  0.5
esn  srcn cm_ref diff 0 -0.5

* mixer output: 500 Ohm and 2 pF a side
rsp srcp inp 500 noisy={source_noise}
rsn srcn inn 500 noisy={source_noise}
cip inp 0 2p
cin inn 0 2p

* ----------------------------------------------------------------------------
* Core and bias
* ----------------------------------------------------------------------------

xvga    vdd 0 inp inn outp outn injp injn gsel0 gsel1 gsel2 gsel3 vtail mt_vga
xvbias  vdd 0 inp inn vbn vtail vcmi vdac mt_vga_bias
xbias   vdd 0 vbn vbp mt_bias

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------

xservo  vdd 0 outp outn injp injn int_rst vcmi vbn vbp
+       ota_op ota_on ota_op ota_on cmc cmc mt_servo
xdac    vdd 0 outp outn dac0 dac1 dac2 dac3 dac4 dac5 vdac mt_dac
xcomp   vdd 0 outp outn strobe cmp_p cmp_n mt_comp
clp outp 0 2p
cln outn 0 2p

* ----------------------------------------------------------------------------
* Control pins through the kit's buffers (gain code 4, DAC off, reset held)
* ----------------------------------------------------------------------------

vg0  gsel_in0  0 {vdd}
vg1  gsel_in1  0 {vdd}
vg2  gsel_in2  0 {vdd}
vg3  gsel_in3  0 {vdd}
vd0  dac_in0   0 0
vd1  dac_in1   0 0
vd2  dac_in2   0 0
vd3  dac_in3   0 0
vd4  dac_in4   0 0
vd5  dac_in5   0 {vdd}
vrst rst_in    0 {vdd}
vstb strobe_in 0 0

xbg0  gsel_in0  0 0 vdd vdd gsel0   sky130_fd_sc_hd__buf_2
xbg1  gsel_in1  0 0 vdd vdd gsel1   sky130_fd_sc_hd__buf_2
xbg2  gsel_in2  0 0 vdd vdd gsel2   sky130_fd_sc_hd__buf_2
xbg3  gsel_in3  0 0 vdd vdd gsel3   sky130_fd_sc_hd__buf_2
xbd0  dac_in0   0 0 vdd vdd dac0    sky130_fd_sc_hd__buf_2
xbd1  dac_in1   0 0 vdd vdd dac1    sky130_fd_sc_hd__buf_2
xbd2  dac_in2   0 0 vdd vdd dac2    sky130_fd_sc_hd__buf_2
xbd3  dac_in3   0 0 vdd vdd dac3    sky130_fd_sc_hd__buf_2
xbd4  dac_in4   0 0 vdd vdd dac4    sky130_fd_sc_hd__buf_2
xbd5  dac_in5   0 0 vdd vdd dac5    sky130_fd_sc_hd__buf_2
xbr   rst_in    0 0 vdd vdd int_rst sky130_fd_sc_hd__buf_2
xbs   strobe_in 0 0 vdd vdd strobe  sky130_fd_sc_hd__buf_2
xbc   cmp_p     0 0 vdd vdd cmp     sky130_fd_sc_hd__buf_2
xbcn  cmp_n     0 0 vdd vdd cmp_nc  sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op

* every control net must read back at its intended level
let vhi = v(vdd)
let low_ok  = v(dac0) lt 0.1 * vhi & v(dac1) lt 0.1 * vhi & v(dac2) lt 0.1 * vhi
let low_ok  = low_ok & v(dac3) lt 0.1 * vhi & v(dac4) lt 0.1 * vhi & v(strobe) lt 0.1 * vhi
let high_ok = v(gsel0) gt 0.9 * vhi & v(gsel1) gt 0.9 * vhi & v(gsel2) gt 0.9 * vhi
let high_ok = high_ok & v(gsel3) gt 0.9 * vhi & v(dac5) gt 0.9 * vhi & v(int_rst) gt 0.9 * vhi
if low_ok eq 0 or high_ok eq 0
  echo "error: a control net does not read back at its level"
  quit 1
end

* the default sparse solver, because KLU breaks .noise
noise v(outp, outn) vin lin 1 1meg 1meg 1
setplot noise1
let vn_1mhz_nv = inoise_spectrum * 1e9
let gain_1mhz_db = db(onoise_spectrum / inoise_spectrum)
if vn_1mhz_nv le 0 or vn_1mhz_nv gt 1e3
  echo "error: no input-referred noise at 1 MHz"
  quit 1
end
echo "vn_1mhz_nv = $&vn_1mhz_nv"
echo "gain_1mhz_db = $&gain_1mhz_db"
.endc

.end
