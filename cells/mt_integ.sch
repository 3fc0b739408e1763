v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_integ   servo integrator passives and reset} 0 -700 0 0 0.6 0.6 {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=vinp}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=vinn}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=sump}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=sumn}
C {iopin.sym} -200 -160 0 0 {name=p6 lab=outp}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=outn}
C {opin.sym} -200 -80 0 0 {name=p8 lab=injp}
C {opin.sym} -200 -40 0 0 {name=p9 lab=injn}
C {ipin.sym} -200 0 0 0 {name=p10 lab=rst}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -400 0 0 {name=R1 L=995 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 200 -370 0 0 {name=l2 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 180 -400 0 1 {name=l3 sig_type=std_logic lab=vss}
T {1 MOhm, RC 20.9 us} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -400 0 0 {name=R2 L=995 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -430 0 0 {name=l6 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 560 -370 0 0 {name=l7 sig_type=std_logic lab=sump}
C {lab_pin.sym} 540 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches R1} 500 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -400 0 0 {name=C1 model=cap_mim_m3_1 W=32.3 L=32.3 MF=10 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l11 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 920 -370 0 0 {name=l12 sig_type=std_logic lab=outp}
T {21 pF, RC 20.9 us} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -400 0 0 {name=C2 model=cap_mim_m3_1 W=32.3 L=32.3 MF=10 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 0 {name=l15 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1280 -370 0 0 {name=l16 sig_type=std_logic lab=outn}
T {matches C1} 1220 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -400 0 0 {name=R3 L=165 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 -430 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1640 -370 0 0 {name=l20 sig_type=std_logic lab=injp}
C {lab_pin.sym} 1620 -400 0 1 {name=l21 sig_type=std_logic lab=vss}
T {filter, 167 kOhm, pole near 60 kHz} 1580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -400 0 0 {name=R4 L=165 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -430 0 0 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 -370 0 0 {name=l25 sig_type=std_logic lab=injn}
C {lab_pin.sym} 1980 -400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {matches R3} 1940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l29 sig_type=std_logic lab=injp}
C {lab_pin.sym} 200 -70 0 0 {name=l30 sig_type=std_logic lab=vss}
T {16 pF, halves kT/C on the injection gates} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -100 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 560 -130 0 0 {name=l33 sig_type=std_logic lab=injn}
C {lab_pin.sym} 560 -70 0 0 {name=l34 sig_type=std_logic lab=vss}
T {matches C3} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -100 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=l37 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 900 -100 0 1 {name=l38 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 -70 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 -100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {lvt, conducts at mid-rail} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -100 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -70 0 0 {name=l43 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1260 -100 0 1 {name=l44 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1300 -130 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 -100 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {lvt, conducts at mid-rail} 1220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -100 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 0 {name=l49 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1620 -100 0 1 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1660 -70 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {matches M1} 1580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -100 0 0 {name=M4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 0 {name=l55 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1980 -100 0 1 {name=l56 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2020 -130 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 -100 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {matches M2} 1940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l61 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 200 0 1 {name=l62 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {rst inverter} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l67 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 540 200 0 1 {name=l68 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 170 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {rst inverter} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 200 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l73 sig_type=std_logic lab=injp}
C {lab_pin.sym} 900 200 0 1 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 230 0 0 {name=l75 sig_type=std_logic lab=injn}
C {lab_pin.sym} 940 200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {filter clear, lvt for mid-rail, long L for leakage} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 200 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l79 sig_type=std_logic lab=injp}
C {lab_pin.sym} 1260 200 0 1 {name=l80 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1300 170 0 0 {name=l81 sig_type=std_logic lab=injn}
C {lab_pin.sym} 1300 200 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {matches M7} 1220 245 0 0 0.2 0.2 {}
