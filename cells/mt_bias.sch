v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_bias   constant-gm bias with start-up} 0 -700 0 0 0.6 0.6 {}
T {core 10 uA a branch, vbp branch 10 uA, start-up pull-up below 0.6 uA} 0 -640 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vss}
C {opin.sym} -200 -320 0 0 {name=p2 lab=vbn}
C {opin.sym} -200 -280 0 0 {name=p3 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=Mref W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 uA reference, same as vbn load} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -400 0 0 {name=M2a W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 -400 0 1 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 -370 0 0 {name=l9 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {one of 4 units, K = 4} 500 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -400 0 0 {name=M2b W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 -400 0 1 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 -370 0 0 {name=l15 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 940 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one of 4 units, K = 4} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -400 0 0 {name=M2c W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1260 -400 0 1 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1300 -370 0 0 {name=l21 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 1300 -400 0 0 {name=l22 sig_type=std_logic lab=vss}
T {one of 4 units, K = 4} 1220 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -400 0 0 {name=M2d W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 -400 0 1 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1660 -370 0 0 {name=l27 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 1660 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {one of 4 units, K = 4} 1580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -100 0 0 {name=Rs L=17.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 0 {name=l31 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 200 -70 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l33 sig_type=std_logic lab=vss}
T {sets 10 uA, gm tracks 1/Rs} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 0 {name=Mp1 W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -70 0 0 {name=l36 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 -100 0 1 {name=l37 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 -130 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {wide for Vsg headroom at ss} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -100 0 0 {name=Mp2 W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -70 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 -100 0 1 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 940 -130 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -100 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {matched to Mp1} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=Mn3 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l48 sig_type=std_logic lab=pout}
C {lab_pin.sym} 1260 -100 0 1 {name=l49 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1300 -70 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -100 0 0 {name=l51 sig_type=std_logic lab=vss}
T {copy of Mref, 10 uA} 1220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -100 0 0 {name=Mp3 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -70 0 0 {name=l54 sig_type=std_logic lab=pout}
C {lab_pin.sym} 1620 -100 0 1 {name=l55 sig_type=std_logic lab=pout}
C {lab_pin.sym} 1660 -130 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -100 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {vbp diode, W 8 L 2} 1580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mpk1 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l60 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 180 200 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 170 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {weak pull-up, 2 in series} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=Mpk2 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l66 sig_type=std_logic lab=kick}
C {lab_pin.sym} 540 200 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 170 0 0 {name=l68 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 580 200 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {W 0.42 bin fails at ss} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=Mnk W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l72 sig_type=std_logic lab=kick}
C {lab_pin.sym} 900 200 0 1 {name=l73 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 230 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l75 sig_type=std_logic lab=vss}
T {outruns Mpk once core runs} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=Msu W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1260 200 0 1 {name=l79 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1300 230 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l81 sig_type=std_logic lab=vss}
T {pulls pbias low when dead} 1220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 200 0 0 {name=Rfn L=320 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 170 0 0 {name=l84 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1640 230 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {250 kOhm, tau 2.4 us} 1580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=Cfn model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l89 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 200 530 0 0 {name=l90 sig_type=std_logic lab=vss}
T {8 pF to vss} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 500 0 0 {name=Rfp L=320 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 470 0 0 {name=l93 sig_type=std_logic lab=pout}
C {lab_pin.sym} 560 530 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 500 0 1 {name=l95 sig_type=std_logic lab=vss}
T {250 kOhm, tau 2.2 us} 500 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 500 0 0 {name=Cfp model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 530 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {8 pF to vdd} 860 545 0 0 0.2 0.2 {}
