** test level written for the wire-load estimate of nets joined between blocks
.subckt level a b y vdd vss
x1 vdd vss a mid first_block
x2 vdd vss mid y second_block
x3 vdd vss mid b
+ third_block
XR1 mid y vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
.ends level
.end
