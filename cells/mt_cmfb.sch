v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_cmfb   common-mode feedback for the servo OTA} 0 -700 0 0 0.6 0.6 {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=outp}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=vcm}
C {opin.sym} -200 -200 0 0 {name=p5 lab=cmc}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=vbn}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {senses outp} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -400 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l7 sig_type=std_logic lab=ref}
C {lab_pin.sym} 540 -400 0 1 {name=l8 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 -370 0 0 {name=l9 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {matches M1} 500 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -400 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=l13 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 900 -400 0 1 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 -370 0 0 {name=l15 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 940 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {senses outn} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -400 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l19 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1260 -400 0 1 {name=l20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1300 -370 0 0 {name=l21 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1300 -400 0 0 {name=l22 sig_type=std_logic lab=vss}
T {matches M3} 1220 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -400 0 0 {name=R1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 -430 0 0 {name=l25 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 1640 -370 0 0 {name=l26 sig_type=std_logic lab=taila}
C {lab_pin.sym} 1620 -400 0 1 {name=l27 sig_type=std_logic lab=vss}
T {degeneration, lowers loop gm} 1580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -400 0 0 {name=R2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -430 0 0 {name=l30 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 2000 -370 0 0 {name=l31 sig_type=std_logic lab=taila}
C {lab_pin.sym} 1980 -400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {degeneration, lowers loop gm} 1940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -100 0 0 {name=R3 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 0 {name=l35 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 200 -70 0 0 {name=l36 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 180 -100 0 1 {name=l37 sig_type=std_logic lab=vss}
T {degeneration, lowers loop gm} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -100 0 0 {name=R4 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -130 0 0 {name=l40 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 560 -70 0 0 {name=l41 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 540 -100 0 1 {name=l42 sig_type=std_logic lab=vss}
T {degeneration, lowers loop gm} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=l45 sig_type=std_logic lab=taila}
C {lab_pin.sym} 900 -100 0 1 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 -70 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {half of vbn} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l51 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1260 -100 0 1 {name=l52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 -70 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -100 0 0 {name=l54 sig_type=std_logic lab=vss}
T {half of vbn} 1220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -100 0 0 {name=M7 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -70 0 0 {name=l57 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1620 -100 0 1 {name=l58 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1660 -130 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -100 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {mirror, high-gain output} 1580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -100 0 0 {name=M8 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 0 {name=l63 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1980 -100 0 1 {name=l64 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2020 -130 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -100 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {mirror diode} 1940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 200 0 0 {name=R5 L=33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l69 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 200 230 0 0 {name=l70 sig_type=std_logic lab=cz}
C {lab_pin.sym} 180 200 0 1 {name=l71 sig_type=std_logic lab=vss}
T {loop zero} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 200 0 0 {name=C1 model=cap_mim_m3_1 W=66 L=66 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 170 0 0 {name=l74 sig_type=std_logic lab=cz}
C {lab_pin.sym} 560 230 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {dominant pole of CM loop} 500 245 0 0 0.2 0.2 {}
