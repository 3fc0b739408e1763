v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_vga   degenerated VGA with servo injection} 0 -700 0 0 0.6 0.6 {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=inn}
C {opin.sym} -200 -240 0 0 {name=p4 lab=outp}
C {opin.sym} -200 -200 0 0 {name=p5 lab=outn}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=injp}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=injn}
C {ipin.sym} -200 -80 0 0 {name=p8 lab=gsel0}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=gsel1}
C {ipin.sym} -200 0 0 0 {name=p10 lab=gsel2}
C {ipin.sym} -200 40 0 0 {name=p11 lab=gsel3}
C {ipin.sym} -200 80 0 0 {name=p12 lab=vbn}
C {opin.sym} -200 120 0 0 {name=p13 lab=vcmi}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=Mp1 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit 1 of 16, 13 uA, 205 um2 a side} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -400 0 0 {name=Mp2 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 -400 0 1 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -370 0 0 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {unit 2 of 16, 13 uA, 205 um2 a side} 500 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -400 0 0 {name=Mp3 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -400 0 1 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 940 -370 0 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 940 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {unit 3 of 16, 13 uA, 205 um2 a side} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -400 0 0 {name=Mp4 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 -400 0 1 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 -370 0 0 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1300 -400 0 0 {name=l22 sig_type=std_logic lab=vss}
T {unit 4 of 16, 13 uA, 205 um2 a side} 1220 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -400 0 0 {name=Mp5 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 -400 0 1 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1660 -370 0 0 {name=l27 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1660 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {unit 5 of 16, 13 uA, 205 um2 a side} 1580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -400 0 0 {name=Mp6 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -400 0 1 {name=l32 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 -370 0 0 {name=l33 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2020 -400 0 0 {name=l34 sig_type=std_logic lab=vss}
T {unit 6 of 16, 13 uA, 205 um2 a side} 1940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 -400 0 0 {name=Mp7 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -430 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2340 -400 0 1 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2380 -370 0 0 {name=l39 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2380 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {unit 7 of 16, 13 uA, 205 um2 a side} 2300 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -400 0 0 {name=Mp8 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 -430 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 -400 0 1 {name=l44 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2740 -370 0 0 {name=l45 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2740 -400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {unit 8 of 16, 13 uA, 205 um2 a side} 2660 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=Mp9 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 -100 0 1 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -70 0 0 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {unit 9 of 16, 13 uA, 205 um2 a side} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -100 0 0 {name=Mp10 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 -100 0 1 {name=l56 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -70 0 0 {name=l57 sig_type=std_logic lab=sp}
C {lab_pin.sym} 580 -100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {unit 10 of 16, 13 uA, 205 um2 a side} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -100 0 0 {name=Mp11 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -100 0 1 {name=l62 sig_type=std_logic lab=inp}
C {lab_pin.sym} 940 -70 0 0 {name=l63 sig_type=std_logic lab=sp}
C {lab_pin.sym} 940 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {unit 11 of 16, 13 uA, 205 um2 a side} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -100 0 0 {name=Mp12 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 -100 0 1 {name=l68 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 -70 0 0 {name=l69 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1300 -100 0 0 {name=l70 sig_type=std_logic lab=vss}
T {unit 12 of 16, 13 uA, 205 um2 a side} 1220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -100 0 0 {name=Mp13 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 -100 0 1 {name=l74 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1660 -70 0 0 {name=l75 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1660 -100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {unit 13 of 16, 13 uA, 205 um2 a side} 1580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=Mp14 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -100 0 1 {name=l80 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 -70 0 0 {name=l81 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2020 -100 0 0 {name=l82 sig_type=std_logic lab=vss}
T {unit 14 of 16, 13 uA, 205 um2 a side} 1940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 -100 0 0 {name=Mp15 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -130 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2340 -100 0 1 {name=l86 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2380 -70 0 0 {name=l87 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2380 -100 0 0 {name=l88 sig_type=std_logic lab=vss}
T {unit 15 of 16, 13 uA, 205 um2 a side} 2300 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -100 0 0 {name=Mp16 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 -130 0 0 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 -100 0 1 {name=l92 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2740 -70 0 0 {name=l93 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2740 -100 0 0 {name=l94 sig_type=std_logic lab=vss}
T {unit 16 of 16, 13 uA, 205 um2 a side} 2660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=Mn1 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 200 0 1 {name=l98 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 230 0 0 {name=l99 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {unit 1 of 16, 13 uA, 205 um2 a side} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 200 0 0 {name=Mn2 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 170 0 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 200 0 1 {name=l104 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 230 0 0 {name=l105 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 200 0 0 {name=l106 sig_type=std_logic lab=vss}
T {unit 2 of 16, 13 uA, 205 um2 a side} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 200 0 0 {name=Mn3 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l109 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 200 0 1 {name=l110 sig_type=std_logic lab=inn}
C {lab_pin.sym} 940 230 0 0 {name=l111 sig_type=std_logic lab=sn}
C {lab_pin.sym} 940 200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {unit 3 of 16, 13 uA, 205 um2 a side} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 200 0 0 {name=Mn4 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 200 0 1 {name=l116 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 230 0 0 {name=l117 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1300 200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {unit 4 of 16, 13 uA, 205 um2 a side} 1220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 200 0 0 {name=Mn5 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 200 0 1 {name=l122 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1660 230 0 0 {name=l123 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1660 200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {unit 5 of 16, 13 uA, 205 um2 a side} 1580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=Mn6 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l127 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 200 0 1 {name=l128 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 230 0 0 {name=l129 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2020 200 0 0 {name=l130 sig_type=std_logic lab=vss}
T {unit 6 of 16, 13 uA, 205 um2 a side} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 200 0 0 {name=Mn7 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l133 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2340 200 0 1 {name=l134 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2380 230 0 0 {name=l135 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2380 200 0 0 {name=l136 sig_type=std_logic lab=vss}
T {unit 7 of 16, 13 uA, 205 um2 a side} 2300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 200 0 0 {name=Mn8 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l139 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2700 200 0 1 {name=l140 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2740 230 0 0 {name=l141 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2740 200 0 0 {name=l142 sig_type=std_logic lab=vss}
T {unit 8 of 16, 13 uA, 205 um2 a side} 2660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=Mn9 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l145 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 500 0 1 {name=l146 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 530 0 0 {name=l147 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 500 0 0 {name=l148 sig_type=std_logic lab=vss}
T {unit 9 of 16, 13 uA, 205 um2 a side} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 500 0 0 {name=Mn10 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 470 0 0 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 500 0 1 {name=l152 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 530 0 0 {name=l153 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 500 0 0 {name=l154 sig_type=std_logic lab=vss}
T {unit 10 of 16, 13 uA, 205 um2 a side} 500 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 500 0 0 {name=Mn11 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 470 0 0 {name=l157 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 500 0 1 {name=l158 sig_type=std_logic lab=inn}
C {lab_pin.sym} 940 530 0 0 {name=l159 sig_type=std_logic lab=sn}
C {lab_pin.sym} 940 500 0 0 {name=l160 sig_type=std_logic lab=vss}
T {unit 11 of 16, 13 uA, 205 um2 a side} 860 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 500 0 0 {name=Mn12 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l163 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 500 0 1 {name=l164 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 530 0 0 {name=l165 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1300 500 0 0 {name=l166 sig_type=std_logic lab=vss}
T {unit 12 of 16, 13 uA, 205 um2 a side} 1220 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 500 0 0 {name=Mn13 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 470 0 0 {name=l169 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 500 0 1 {name=l170 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1660 530 0 0 {name=l171 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1660 500 0 0 {name=l172 sig_type=std_logic lab=vss}
T {unit 13 of 16, 13 uA, 205 um2 a side} 1580 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=Mn14 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l175 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 500 0 1 {name=l176 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 530 0 0 {name=l177 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2020 500 0 0 {name=l178 sig_type=std_logic lab=vss}
T {unit 14 of 16, 13 uA, 205 um2 a side} 1940 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 500 0 0 {name=Mn15 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 470 0 0 {name=l181 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2340 500 0 1 {name=l182 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2380 530 0 0 {name=l183 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2380 500 0 0 {name=l184 sig_type=std_logic lab=vss}
T {unit 15 of 16, 13 uA, 205 um2 a side} 2300 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 500 0 0 {name=Mn16 W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 470 0 0 {name=l187 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2700 500 0 1 {name=l188 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2740 530 0 0 {name=l189 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2740 500 0 0 {name=l190 sig_type=std_logic lab=vss}
T {unit 16 of 16, 13 uA, 205 um2 a side} 2660 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=Mjp W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l193 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 800 0 1 {name=l194 sig_type=std_logic lab=injp}
C {lab_pin.sym} 220 830 0 0 {name=l195 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 800 0 0 {name=l196 sig_type=std_logic lab=vss}
T {same unit as input, k = 1/16} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 800 0 0 {name=Mjn W=16 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 770 0 0 {name=l199 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 800 0 1 {name=l200 sig_type=std_logic lab=injn}
C {lab_pin.sym} 580 830 0 0 {name=l201 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 800 0 0 {name=l202 sig_type=std_logic lab=vss}
T {same unit as input, k = 1/16} 500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 800 0 0 {name=Mtp W=85.8 L=2 nf=22 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 770 0 0 {name=l205 sig_type=std_logic lab=sp}
C {lab_pin.sym} 900 800 0 1 {name=l206 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 830 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 800 0 0 {name=l208 sig_type=std_logic lab=vss}
T {22 x vbn, 220 uA a side} 860 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=Mtn W=85.8 L=2 nf=22 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l211 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1260 800 0 1 {name=l212 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 830 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l214 sig_type=std_logic lab=vss}
T {22 x vbn, 220 uA a side} 1220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 800 0 0 {name=Rlp L=13 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 770 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 830 0 0 {name=l218 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 800 0 1 {name=l219 sig_type=std_logic lab=vss}
T {3.3 kOhm, gm RL near 13} 1580 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 800 0 0 {name=Rln L=13 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 830 0 0 {name=l223 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 800 0 1 {name=l224 sig_type=std_logic lab=vss}
T {3.3 kOhm, gm RL near 13} 1940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2360 800 0 0 {name=Rcp L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 770 0 0 {name=l227 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2360 830 0 0 {name=l228 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2340 800 0 1 {name=l229 sig_type=std_logic lab=vss}
T {200 kOhm, light on the source} 2300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2720 800 0 0 {name=Rcn L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 770 0 0 {name=l232 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2720 830 0 0 {name=l233 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2700 800 0 1 {name=l234 sig_type=std_logic lab=vss}
T {200 kOhm, light on the source} 2660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1100 0 0 {name=Rd0 L=21.59 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1070 0 0 {name=l237 sig_type=std_logic lab=sp}
C {lab_pin.sym} 200 1130 0 0 {name=l238 sig_type=std_logic lab=sn}
C {lab_pin.sym} 180 1100 0 1 {name=l239 sig_type=std_logic lab=vss}
T {5.2 kOhm alone gives 0 dB} 140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 1100 0 0 {name=Rd1a L=13.47 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 1070 0 0 {name=l242 sig_type=std_logic lab=sp}
C {lab_pin.sym} 560 1130 0 0 {name=l243 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 540 1100 0 1 {name=l244 sig_type=std_logic lab=vss}
T {half of section 1, set at 1 MHz} 500 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1100 0 0 {name=Ms1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1070 0 0 {name=l247 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 900 1100 0 1 {name=l248 sig_type=std_logic lab=gsel0}
C {lab_pin.sym} 940 1130 0 0 {name=l249 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 940 1100 0 0 {name=l250 sig_type=std_logic lab=vss}
T {mid-point switch, no signal swing} 860 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 1100 0 0 {name=Rd1b L=13.47 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1070 0 0 {name=l253 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1280 1130 0 0 {name=l254 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1260 1100 0 1 {name=l255 sig_type=std_logic lab=vss}
T {half of section 1, set at 1 MHz} 1220 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 1100 0 0 {name=Rd2a L=6.62 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1070 0 0 {name=l258 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1640 1130 0 0 {name=l259 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 1620 1100 0 1 {name=l260 sig_type=std_logic lab=vss}
T {half of section 2, set at 1 MHz} 1580 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=Ms2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l263 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 1980 1100 0 1 {name=l264 sig_type=std_logic lab=gsel1}
C {lab_pin.sym} 2020 1130 0 0 {name=l265 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 2020 1100 0 0 {name=l266 sig_type=std_logic lab=vss}
T {mid-point switch, no signal swing} 1940 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 1100 0 0 {name=Rd2b L=6.62 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 1070 0 0 {name=l269 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 2360 1130 0 0 {name=l270 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2340 1100 0 1 {name=l271 sig_type=std_logic lab=vss}
T {half of section 2, set at 1 MHz} 2300 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2720 1100 0 0 {name=Rd3a L=2.47 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1070 0 0 {name=l274 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2720 1130 0 0 {name=l275 sig_type=std_logic lab=d3a}
C {lab_pin.sym} 2700 1100 0 1 {name=l276 sig_type=std_logic lab=vss}
T {half of section 3, set at 1 MHz} 2660 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Ms3 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l279 sig_type=std_logic lab=d3a}
C {lab_pin.sym} 180 1400 0 1 {name=l280 sig_type=std_logic lab=gsel2}
C {lab_pin.sym} 220 1430 0 0 {name=l281 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 220 1400 0 0 {name=l282 sig_type=std_logic lab=vss}
T {mid-point switch, no signal swing} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 1400 0 0 {name=Rd3b L=2.47 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 1370 0 0 {name=l285 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 560 1430 0 0 {name=l286 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 1400 0 1 {name=l287 sig_type=std_logic lab=vss}
T {half of section 3, set at 1 MHz} 500 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 1400 0 0 {name=Rd4a L=3.93 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1370 0 0 {name=l290 sig_type=std_logic lab=sp}
C {lab_pin.sym} 920 1430 0 0 {name=l291 sig_type=std_logic lab=d4a}
C {lab_pin.sym} 900 1400 0 1 {name=l292 sig_type=std_logic lab=vss}
T {half of section 4, set at 1 MHz} 860 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=Ms4 W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=l295 sig_type=std_logic lab=d4a}
C {lab_pin.sym} 1260 1400 0 1 {name=l296 sig_type=std_logic lab=gsel3}
C {lab_pin.sym} 1300 1430 0 0 {name=l297 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 1300 1400 0 0 {name=l298 sig_type=std_logic lab=vss}
T {mid-point switch, no signal swing} 1220 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1640 1400 0 0 {name=Rd4b L=3.93 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1370 0 0 {name=l301 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 1640 1430 0 0 {name=l302 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1620 1400 0 1 {name=l303 sig_type=std_logic lab=vss}
T {half of section 4, set at 1 MHz} 1580 1445 0 0 0.2 0.2 {}
