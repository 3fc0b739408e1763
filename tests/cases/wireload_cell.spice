** test cell written for the wire-load estimate
.subckt cell a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='0.29' as='0.29'
+ pd='1.58' ps='1.58' mult=1 m=1
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XR1 mid y vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
.ends
.end
