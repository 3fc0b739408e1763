* ----------------------------------------------------------------------------
* mt_channel_core.spice  channel blocks with every loop opened
* ----------------------------------------------------------------------------

* Each loop is brought out as a pair of ports so that the loops testbench can
* break it: ota_op/ota_on and int_op/int_on (OTA outputs to integrator),
* cmc_drv and cmc_in (CMFB output to OTA), servo_p/servo_n and injp/injn
* (servo output to injection gates). mt_channel joins each pair.

.subckt mt_channel_core vdd vss inp inn outp outn
+ gsel_in0 gsel_in1 gsel_in2 gsel_in3
+ dac_in0 dac_in1 dac_in2 dac_in3 dac_in4 dac_in5
+ rst_in strobe_in cmp
+ ota_op ota_on int_op int_on cmc_drv cmc_in servo_p servo_n injp injn

* bias
xbias   vdd vss vbn vbp mt_bias

* signal path
xvga    vdd vss inp inn outp outn injp injn gsel0 gsel1 gsel2 gsel3 vtail mt_vga
xvbias  vdd vss inp inn vbn vtail vcmi vdac mt_vga_bias
xdac    vdd vss outp outn dac0 dac1 dac2 dac3 dac4 dac5 vdac mt_dac

* offset servo
xservo  vdd vss outp outn servo_p servo_n int_rst vcmi vbn vbp
+       ota_op ota_on int_op int_on cmc_drv cmc_in mt_servo

* trim comparator
xcomp   vdd vss outp outn strobe cmp_p cmp_n mt_comp

* control buffers
xbg0    gsel_in0  vss vss vdd vdd gsel0   sky130_fd_sc_hd__buf_2
xbg1    gsel_in1  vss vss vdd vdd gsel1   sky130_fd_sc_hd__buf_2
xbg2    gsel_in2  vss vss vdd vdd gsel2   sky130_fd_sc_hd__buf_2
xbg3    gsel_in3  vss vss vdd vdd gsel3   sky130_fd_sc_hd__buf_2
xbd0    dac_in0   vss vss vdd vdd dac0    sky130_fd_sc_hd__buf_2
xbd1    dac_in1   vss vss vdd vdd dac1    sky130_fd_sc_hd__buf_2
xbd2    dac_in2   vss vss vdd vdd dac2    sky130_fd_sc_hd__buf_2
xbd3    dac_in3   vss vss vdd vdd dac3    sky130_fd_sc_hd__buf_2
xbd4    dac_in4   vss vss vdd vdd dac4    sky130_fd_sc_hd__buf_2
xbd5    dac_in5   vss vss vdd vdd dac5    sky130_fd_sc_hd__buf_2
xbr     rst_in    vss vss vdd vdd int_rst sky130_fd_sc_hd__buf_2
xbs     strobe_in vss vss vdd vdd strobe  sky130_fd_sc_hd__buf_2
xbc     cmp_p     vss vss vdd vdd cmp     sky130_fd_sc_hd__buf_2

* the unused latch output sees the same load as cmp_p
xbcn    cmp_n     vss vss vdd vdd cmp_nc  sky130_fd_sc_hd__buf_2

.ends mt_channel_core
