v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_ota   two-stage fully differential servo OTA} 0 -700 0 0 0.6 0.6 {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=inn}
C {opin.sym} -200 -240 0 0 {name=p4 lab=outp}
C {opin.sym} -200 -200 0 0 {name=p5 lab=outn}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=cmfb}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=vbn}
C {ipin.sym} -200 -80 0 0 {name=p8 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=M1 W=64 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {5 uA, weak inversion, low Vgs} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -400 0 0 {name=M2 W=64 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l7 sig_type=std_logic lab=xp}
C {lab_pin.sym} 540 -400 0 1 {name=l8 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 -370 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {matches M1} 500 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -400 0 0 {name=Mtail W=40 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 -400 0 1 {name=l14 sig_type=std_logic lab=vt}
C {lab_pin.sym} 940 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 uA, wide for low Vdsat} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -400 0 0 {name=M9 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -370 0 0 {name=l19 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1260 -400 0 1 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -400 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {5 uA from vbp} 1220 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -400 0 0 {name=M10 W=20 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 0 {name=l25 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1620 -400 0 1 {name=l26 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1660 -370 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {local tail reference, half Mtail} 1580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l31 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1980 -400 0 1 {name=l32 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2020 -430 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -400 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {5 uA load, set by CMFB} 1940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 180 -100 0 1 {name=l38 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 220 -130 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {matches M3} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -100 0 0 {name=M5 W=30 L=1 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -70 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 -100 0 1 {name=l44 sig_type=std_logic lab=xn}
C {lab_pin.sym} 580 -130 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {10 uA, gm above the pair} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -100 0 0 {name=M6 W=30 L=1 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -70 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -100 0 1 {name=l50 sig_type=std_logic lab=xp}
C {lab_pin.sym} 940 -130 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -100 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {matches M5} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=MK1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l55 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1260 -100 0 1 {name=l56 sig_type=std_logic lab=su}
C {lab_pin.sym} 1300 -70 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {start-up, pulls xn down while both outputs are low} 1220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -100 0 0 {name=MK2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 0 {name=l61 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1620 -100 0 1 {name=l62 sig_type=std_logic lab=su}
C {lab_pin.sym} 1660 -70 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matches MK1} 1580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M7 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 -100 0 1 {name=l68 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 -70 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l70 sig_type=std_logic lab=vss}
T {10 uA sink from vbn} 1940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M8 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 200 0 1 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {matches M7} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 200 0 0 {name=R1 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 170 0 0 {name=l79 sig_type=std_logic lab=xn}
C {lab_pin.sym} 560 230 0 0 {name=l80 sig_type=std_logic lab=zp}
C {lab_pin.sym} 540 200 0 1 {name=l81 sig_type=std_logic lab=vss}
T {nulling resistor, above 1/gm of M5} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 200 0 0 {name=R2 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 170 0 0 {name=l84 sig_type=std_logic lab=xp}
C {lab_pin.sym} 920 230 0 0 {name=l85 sig_type=std_logic lab=zn}
C {lab_pin.sym} 900 200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {nulling resistor} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 200 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l89 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1280 230 0 0 {name=l90 sig_type=std_logic lab=outp}
T {Miller, sets unity gain} 1220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 200 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 170 0 0 {name=l93 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1640 230 0 0 {name=l94 sig_type=std_logic lab=outn}
T {Miller, sets unity gain} 1580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MD1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l97 sig_type=std_logic lab=su}
C {lab_pin.sym} 180 500 0 1 {name=l98 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 530 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l100 sig_type=std_logic lab=vss}
T {lvt, holds su low while outp is up} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 500 0 0 {name=MD2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 470 0 0 {name=l101 sig_type=std_logic lab=su}
C {lab_pin.sym} 540 500 0 1 {name=l102 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 530 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l104 sig_type=std_logic lab=vss}
T {matches MD1, on outn} 500 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 500 0 0 {name=MDP W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 470 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 500 0 1 {name=l106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 530 0 0 {name=l107 sig_type=std_logic lab=su}
C {lab_pin.sym} 940 500 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {about 1 uA into su from vbp} 860 545 0 0 0.2 0.2 {}
