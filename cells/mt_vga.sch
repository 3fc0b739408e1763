v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_vga   matched VGA core, drawn} 0 -700 0 0 0.6 0.6 {}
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
C {ipin.sym} -200 80 0 0 {name=p12 lab=vtail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=Mp1 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit 1 of 16, 14 uA, 218 um2 a side} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -400 0 0 {name=Mp2 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 -400 0 1 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -370 0 0 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {unit 2 of 16, 14 uA, 218 um2 a side} 500 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -400 0 0 {name=Mp3 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -400 0 1 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 940 -370 0 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 940 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {unit 3 of 16, 14 uA, 218 um2 a side} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -400 0 0 {name=Mp4 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 -400 0 1 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 -370 0 0 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1300 -400 0 0 {name=l22 sig_type=std_logic lab=vss}
T {unit 4 of 16, 14 uA, 218 um2 a side} 1220 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -400 0 0 {name=Mp5 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 -400 0 1 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1660 -370 0 0 {name=l27 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1660 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {unit 5 of 16, 14 uA, 218 um2 a side} 1580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -400 0 0 {name=Mp6 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -400 0 1 {name=l32 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 -370 0 0 {name=l33 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2020 -400 0 0 {name=l34 sig_type=std_logic lab=vss}
T {unit 6 of 16, 14 uA, 218 um2 a side} 1940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 -400 0 0 {name=Mp7 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -430 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2340 -400 0 1 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2380 -370 0 0 {name=l39 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2380 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {unit 7 of 16, 14 uA, 218 um2 a side} 2300 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -400 0 0 {name=Mp8 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 -430 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 -400 0 1 {name=l44 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2740 -370 0 0 {name=l45 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2740 -400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {unit 8 of 16, 14 uA, 218 um2 a side} 2660 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=Mp9 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 -100 0 1 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -70 0 0 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {unit 9 of 16, 14 uA, 218 um2 a side} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -100 0 0 {name=Mp10 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 -100 0 1 {name=l56 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -70 0 0 {name=l57 sig_type=std_logic lab=sp}
C {lab_pin.sym} 580 -100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {unit 10 of 16, 14 uA, 218 um2 a side} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -100 0 0 {name=Mp11 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -100 0 1 {name=l62 sig_type=std_logic lab=inp}
C {lab_pin.sym} 940 -70 0 0 {name=l63 sig_type=std_logic lab=sp}
C {lab_pin.sym} 940 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {unit 11 of 16, 14 uA, 218 um2 a side} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -100 0 0 {name=Mp12 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 -100 0 1 {name=l68 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 -70 0 0 {name=l69 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1300 -100 0 0 {name=l70 sig_type=std_logic lab=vss}
T {unit 12 of 16, 14 uA, 218 um2 a side} 1220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -100 0 0 {name=Mp13 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 -100 0 1 {name=l74 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1660 -70 0 0 {name=l75 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1660 -100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {unit 13 of 16, 14 uA, 218 um2 a side} 1580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=Mp14 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -100 0 1 {name=l80 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 -70 0 0 {name=l81 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2020 -100 0 0 {name=l82 sig_type=std_logic lab=vss}
T {unit 14 of 16, 14 uA, 218 um2 a side} 1940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 -100 0 0 {name=Mp15 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -130 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2340 -100 0 1 {name=l86 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2380 -70 0 0 {name=l87 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2380 -100 0 0 {name=l88 sig_type=std_logic lab=vss}
T {unit 15 of 16, 14 uA, 218 um2 a side} 2300 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -100 0 0 {name=Mp16 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 -130 0 0 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 -100 0 1 {name=l92 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2740 -70 0 0 {name=l93 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2740 -100 0 0 {name=l94 sig_type=std_logic lab=vss}
T {unit 16 of 16, 14 uA, 218 um2 a side} 2660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=Mn1 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 200 0 1 {name=l98 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 230 0 0 {name=l99 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {unit 1 of 16, 14 uA, 218 um2 a side} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 200 0 0 {name=Mn2 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 170 0 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 200 0 1 {name=l104 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 230 0 0 {name=l105 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 200 0 0 {name=l106 sig_type=std_logic lab=vss}
T {unit 2 of 16, 14 uA, 218 um2 a side} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 200 0 0 {name=Mn3 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l109 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 200 0 1 {name=l110 sig_type=std_logic lab=inn}
C {lab_pin.sym} 940 230 0 0 {name=l111 sig_type=std_logic lab=sn}
C {lab_pin.sym} 940 200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {unit 3 of 16, 14 uA, 218 um2 a side} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 200 0 0 {name=Mn4 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 200 0 1 {name=l116 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 230 0 0 {name=l117 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1300 200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {unit 4 of 16, 14 uA, 218 um2 a side} 1220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 200 0 0 {name=Mn5 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 200 0 1 {name=l122 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1660 230 0 0 {name=l123 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1660 200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {unit 5 of 16, 14 uA, 218 um2 a side} 1580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=Mn6 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l127 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 200 0 1 {name=l128 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 230 0 0 {name=l129 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2020 200 0 0 {name=l130 sig_type=std_logic lab=vss}
T {unit 6 of 16, 14 uA, 218 um2 a side} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 200 0 0 {name=Mn7 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l133 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2340 200 0 1 {name=l134 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2380 230 0 0 {name=l135 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2380 200 0 0 {name=l136 sig_type=std_logic lab=vss}
T {unit 7 of 16, 14 uA, 218 um2 a side} 2300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 200 0 0 {name=Mn8 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l139 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2700 200 0 1 {name=l140 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2740 230 0 0 {name=l141 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2740 200 0 0 {name=l142 sig_type=std_logic lab=vss}
T {unit 8 of 16, 14 uA, 218 um2 a side} 2660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=Mn9 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l145 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 500 0 1 {name=l146 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 530 0 0 {name=l147 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 500 0 0 {name=l148 sig_type=std_logic lab=vss}
T {unit 9 of 16, 14 uA, 218 um2 a side} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 500 0 0 {name=Mn10 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 470 0 0 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 500 0 1 {name=l152 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 530 0 0 {name=l153 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 500 0 0 {name=l154 sig_type=std_logic lab=vss}
T {unit 10 of 16, 14 uA, 218 um2 a side} 500 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 500 0 0 {name=Mn11 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 470 0 0 {name=l157 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 500 0 1 {name=l158 sig_type=std_logic lab=inn}
C {lab_pin.sym} 940 530 0 0 {name=l159 sig_type=std_logic lab=sn}
C {lab_pin.sym} 940 500 0 0 {name=l160 sig_type=std_logic lab=vss}
T {unit 11 of 16, 14 uA, 218 um2 a side} 860 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 500 0 0 {name=Mn12 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l163 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 500 0 1 {name=l164 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 530 0 0 {name=l165 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1300 500 0 0 {name=l166 sig_type=std_logic lab=vss}
T {unit 12 of 16, 14 uA, 218 um2 a side} 1220 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 500 0 0 {name=Mn13 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 470 0 0 {name=l169 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 500 0 1 {name=l170 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1660 530 0 0 {name=l171 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1660 500 0 0 {name=l172 sig_type=std_logic lab=vss}
T {unit 13 of 16, 14 uA, 218 um2 a side} 1580 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=Mn14 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l175 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 500 0 1 {name=l176 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 530 0 0 {name=l177 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2020 500 0 0 {name=l178 sig_type=std_logic lab=vss}
T {unit 14 of 16, 14 uA, 218 um2 a side} 1940 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 500 0 0 {name=Mn15 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 470 0 0 {name=l181 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2340 500 0 1 {name=l182 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2380 530 0 0 {name=l183 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2380 500 0 0 {name=l184 sig_type=std_logic lab=vss}
T {unit 15 of 16, 14 uA, 218 um2 a side} 2300 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 500 0 0 {name=Mn16 W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 470 0 0 {name=l187 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2700 500 0 1 {name=l188 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2740 530 0 0 {name=l189 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2740 500 0 0 {name=l190 sig_type=std_logic lab=vss}
T {unit 16 of 16, 14 uA, 218 um2 a side} 2660 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=Mjp W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l193 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 800 0 1 {name=l194 sig_type=std_logic lab=injp}
C {lab_pin.sym} 220 830 0 0 {name=l195 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 800 0 0 {name=l196 sig_type=std_logic lab=vss}
T {same unit as input, k = 1/16} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 800 0 0 {name=Mjn W=17 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 770 0 0 {name=l199 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 800 0 1 {name=l200 sig_type=std_logic lab=injn}
C {lab_pin.sym} 580 830 0 0 {name=l201 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 800 0 0 {name=l202 sig_type=std_logic lab=vss}
T {same unit as input, k = 1/16} 500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=Mtp W=600 L=1.5 nf=50 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=l294 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1260 1400 0 1 {name=l295 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1300 1430 0 0 {name=l296 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1300 1400 0 0 {name=l297 sig_type=std_logic lab=vss}
T {50 fingers of 12/1.5, Vdsat 78 mV for 0.85 V input CM} 1220 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1400 0 0 {name=Mtn W=600 L=1.5 nf=50 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1370 0 0 {name=l300 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1620 1400 0 1 {name=l301 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1660 1430 0 0 {name=l302 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1660 1400 0 0 {name=l303 sig_type=std_logic lab=vss}
T {50 fingers of 12/1.5, Vdsat 78 mV for 0.85 V input CM} 1580 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 2000 0 0 {name=Rd0 L=19.98 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1970 0 0 {name=l376 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1280 2030 0 0 {name=l377 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1260 2000 0 1 {name=l378 sig_type=std_logic lab=vss}
T {4.9 kOhm alone gives 0 dB} 1220 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 2000 0 0 {name=Rd1a L=13.44 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1970 0 0 {name=l381 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1640 2030 0 0 {name=l382 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1620 2000 0 1 {name=l383 sig_type=std_logic lab=vss}
T {half of section 1, set at 1 MHz} 1580 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2000 0 0 {name=Ms1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l386 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1980 2000 0 1 {name=l387 sig_type=std_logic lab=gsel0}
C {lab_pin.sym} 2020 2030 0 0 {name=l388 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2020 2000 0 0 {name=l389 sig_type=std_logic lab=vss}
T {mid-point switch, no signal swing} 1940 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 2000 0 0 {name=Rd1b L=13.44 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 1970 0 0 {name=l392 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2360 2030 0 0 {name=l393 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2340 2000 0 1 {name=l394 sig_type=std_logic lab=vss}
T {half of section 1, set at 1 MHz} 2300 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2720 2000 0 0 {name=Rd2a L=6.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1970 0 0 {name=l397 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2720 2030 0 0 {name=l398 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 2700 2000 0 1 {name=l399 sig_type=std_logic lab=vss}
T {half of section 2, set at 1 MHz} 2660 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=Ms2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l402 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 180 2300 0 1 {name=l403 sig_type=std_logic lab=gsel1}
C {lab_pin.sym} 220 2330 0 0 {name=l404 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 220 2300 0 0 {name=l405 sig_type=std_logic lab=vss}
T {mid-point switch, no signal swing} 140 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 2300 0 0 {name=Rd2b L=6.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 2270 0 0 {name=l408 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 560 2330 0 0 {name=l409 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 2300 0 1 {name=l410 sig_type=std_logic lab=vss}
T {half of section 2, set at 1 MHz} 500 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 2300 0 0 {name=Rd3a L=2.43 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 2270 0 0 {name=l413 sig_type=std_logic lab=sp}
C {lab_pin.sym} 920 2330 0 0 {name=l414 sig_type=std_logic lab=d3a}
C {lab_pin.sym} 900 2300 0 1 {name=l415 sig_type=std_logic lab=vss}
T {half of section 3, set at 1 MHz} 860 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2300 0 0 {name=Ms3 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2270 0 0 {name=l418 sig_type=std_logic lab=d3a}
C {lab_pin.sym} 1260 2300 0 1 {name=l419 sig_type=std_logic lab=gsel2}
C {lab_pin.sym} 1300 2330 0 0 {name=l420 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 1300 2300 0 0 {name=l421 sig_type=std_logic lab=vss}
T {mid-point switch, no signal swing} 1220 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 2300 0 0 {name=Rd3b L=2.43 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 2270 0 0 {name=l424 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 1640 2330 0 0 {name=l425 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1620 2300 0 1 {name=l426 sig_type=std_logic lab=vss}
T {half of section 3, set at 1 MHz} 1580 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 2300 0 0 {name=Rd4a L=3.81 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2270 0 0 {name=l429 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2000 2330 0 0 {name=l430 sig_type=std_logic lab=d4a}
C {lab_pin.sym} 1980 2300 0 1 {name=l431 sig_type=std_logic lab=vss}
T {half of section 4, set at 1 MHz} 1940 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 2300 0 0 {name=Ms4 W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2270 0 0 {name=l434 sig_type=std_logic lab=d4a}
C {lab_pin.sym} 2340 2300 0 1 {name=l435 sig_type=std_logic lab=gsel3}
C {lab_pin.sym} 2380 2330 0 0 {name=l436 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 2380 2300 0 0 {name=l437 sig_type=std_logic lab=vss}
T {mid-point switch, no signal swing} 2300 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2720 2300 0 0 {name=Rd4b L=3.81 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 2270 0 0 {name=l440 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 2720 2330 0 0 {name=l441 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2700 2300 0 1 {name=l442 sig_type=std_logic lab=vss}
T {half of section 4, set at 1 MHz} 2660 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2600 0 0 {name=Rlp1 L=12.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 2570 0 0 {name=l1001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2630 0 0 {name=l1002 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 180 2600 0 1 {name=l1003 sig_type=std_logic lab=vss}
T {load unit, 2 in series by 2 in parallel, 3.2 kOhm exactly as one bar, I RL sets IM3 hot} 140 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 2600 0 0 {name=Rlp2 L=12.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 2570 0 0 {name=l1004 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 560 2630 0 0 {name=l1005 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 2600 0 1 {name=l1006 sig_type=std_logic lab=vss}
T {load unit, 2 in series by 2 in parallel, 3.2 kOhm exactly as one bar, I RL sets IM3 hot} 500 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 2600 0 0 {name=Rlp3 L=12.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 2570 0 0 {name=l1007 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2630 0 0 {name=l1008 sig_type=std_logic lab=lp2}
C {lab_pin.sym} 900 2600 0 1 {name=l1009 sig_type=std_logic lab=vss}
T {load unit, 2 in series by 2 in parallel, 3.2 kOhm exactly as one bar, I RL sets IM3 hot} 860 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 2600 0 0 {name=Rlp4 L=12.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 2570 0 0 {name=l1010 sig_type=std_logic lab=lp2}
C {lab_pin.sym} 1280 2630 0 0 {name=l1011 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 2600 0 1 {name=l1012 sig_type=std_logic lab=vss}
T {load unit, 2 in series by 2 in parallel, 3.2 kOhm exactly as one bar, I RL sets IM3 hot} 1220 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 2600 0 0 {name=Rln1 L=12.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 2570 0 0 {name=l1013 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 2630 0 0 {name=l1014 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 1620 2600 0 1 {name=l1015 sig_type=std_logic lab=vss}
T {load unit, 2 in series by 2 in parallel, 3.2 kOhm exactly as one bar, I RL sets IM3 hot} 1580 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 2600 0 0 {name=Rln2 L=12.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2570 0 0 {name=l1016 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 2000 2630 0 0 {name=l1017 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 2600 0 1 {name=l1018 sig_type=std_logic lab=vss}
T {load unit, 2 in series by 2 in parallel, 3.2 kOhm exactly as one bar, I RL sets IM3 hot} 1940 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 2600 0 0 {name=Rln3 L=12.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 2570 0 0 {name=l1019 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 2630 0 0 {name=l1020 sig_type=std_logic lab=ln2}
C {lab_pin.sym} 2340 2600 0 1 {name=l1021 sig_type=std_logic lab=vss}
T {load unit, 2 in series by 2 in parallel, 3.2 kOhm exactly as one bar, I RL sets IM3 hot} 2300 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2720 2600 0 0 {name=Rln4 L=12.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 2570 0 0 {name=l1022 sig_type=std_logic lab=ln2}
C {lab_pin.sym} 2720 2630 0 0 {name=l1023 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 2600 0 1 {name=l1024 sig_type=std_logic lab=vss}
T {load unit, 2 in series by 2 in parallel, 3.2 kOhm exactly as one bar, I RL sets IM3 hot} 2660 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2900 0 0 {name=Rtp1 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 2870 0 0 {name=l1025 sig_type=std_logic lab=tp}
C {lab_pin.sym} 200 2930 0 0 {name=l1026 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 180 2900 0 1 {name=l1027 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 140 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 2900 0 0 {name=Rtp11 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 2870 0 0 {name=l1028 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 560 2930 0 0 {name=l1029 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2900 0 1 {name=l1030 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 500 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 2900 0 0 {name=Rtp2 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 2870 0 0 {name=l1031 sig_type=std_logic lab=tp}
C {lab_pin.sym} 920 2930 0 0 {name=l1032 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 900 2900 0 1 {name=l1033 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 860 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 2900 0 0 {name=Rtp12 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 2870 0 0 {name=l1034 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 1280 2930 0 0 {name=l1035 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2900 0 1 {name=l1036 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1220 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 2900 0 0 {name=Rtp3 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 2870 0 0 {name=l1037 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1640 2930 0 0 {name=l1038 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 1620 2900 0 1 {name=l1039 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1580 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 2900 0 0 {name=Rtp13 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2870 0 0 {name=l1040 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 2000 2930 0 0 {name=l1041 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 2900 0 1 {name=l1042 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1940 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 2900 0 0 {name=Rtp4 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 2870 0 0 {name=l1043 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2360 2930 0 0 {name=l1044 sig_type=std_logic lab=tp4}
C {lab_pin.sym} 2340 2900 0 1 {name=l1045 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2300 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2720 2900 0 0 {name=Rtp14 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 2870 0 0 {name=l1046 sig_type=std_logic lab=tp4}
C {lab_pin.sym} 2720 2930 0 0 {name=l1047 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 2900 0 1 {name=l1048 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2660 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 3200 0 0 {name=Rtp5 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 3170 0 0 {name=l1049 sig_type=std_logic lab=tp}
C {lab_pin.sym} 200 3230 0 0 {name=l1050 sig_type=std_logic lab=tp5}
C {lab_pin.sym} 180 3200 0 1 {name=l1051 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 140 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 3200 0 0 {name=Rtp15 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 3170 0 0 {name=l1052 sig_type=std_logic lab=tp5}
C {lab_pin.sym} 560 3230 0 0 {name=l1053 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3200 0 1 {name=l1054 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 500 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 3200 0 0 {name=Rtp6 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 3170 0 0 {name=l1055 sig_type=std_logic lab=tp}
C {lab_pin.sym} 920 3230 0 0 {name=l1056 sig_type=std_logic lab=tp6}
C {lab_pin.sym} 900 3200 0 1 {name=l1057 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 860 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 3200 0 0 {name=Rtp16 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 3170 0 0 {name=l1058 sig_type=std_logic lab=tp6}
C {lab_pin.sym} 1280 3230 0 0 {name=l1059 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 3200 0 1 {name=l1060 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1220 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 3200 0 0 {name=Rtp7 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 3170 0 0 {name=l1061 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1640 3230 0 0 {name=l1062 sig_type=std_logic lab=tp7}
C {lab_pin.sym} 1620 3200 0 1 {name=l1063 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1580 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 3200 0 0 {name=Rtp17 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3170 0 0 {name=l1064 sig_type=std_logic lab=tp7}
C {lab_pin.sym} 2000 3230 0 0 {name=l1065 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 3200 0 1 {name=l1066 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1940 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 3200 0 0 {name=Rtp8 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 3170 0 0 {name=l1067 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2360 3230 0 0 {name=l1068 sig_type=std_logic lab=tp8}
C {lab_pin.sym} 2340 3200 0 1 {name=l1069 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2300 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2720 3200 0 0 {name=Rtp18 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 3170 0 0 {name=l1070 sig_type=std_logic lab=tp8}
C {lab_pin.sym} 2720 3230 0 0 {name=l1071 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 3200 0 1 {name=l1072 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2660 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 3500 0 0 {name=Rtp9 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 3470 0 0 {name=l1073 sig_type=std_logic lab=tp}
C {lab_pin.sym} 200 3530 0 0 {name=l1074 sig_type=std_logic lab=tp9}
C {lab_pin.sym} 180 3500 0 1 {name=l1075 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 140 3545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 3500 0 0 {name=Rtp19 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 3470 0 0 {name=l1076 sig_type=std_logic lab=tp9}
C {lab_pin.sym} 560 3530 0 0 {name=l1077 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3500 0 1 {name=l1078 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 500 3545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 3500 0 0 {name=Rtp10 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 3470 0 0 {name=l1079 sig_type=std_logic lab=tp}
C {lab_pin.sym} 920 3530 0 0 {name=l1080 sig_type=std_logic lab=tp10}
C {lab_pin.sym} 900 3500 0 1 {name=l1081 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 860 3545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 3500 0 0 {name=Rtp20 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 3470 0 0 {name=l1082 sig_type=std_logic lab=tp10}
C {lab_pin.sym} 1280 3530 0 0 {name=l1083 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 3500 0 1 {name=l1084 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1220 3545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 3500 0 0 {name=Rtn1 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 3470 0 0 {name=l1085 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1640 3530 0 0 {name=l1086 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1620 3500 0 1 {name=l1087 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1580 3545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 3500 0 0 {name=Rtn11 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3470 0 0 {name=l1088 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 2000 3530 0 0 {name=l1089 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 3500 0 1 {name=l1090 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1940 3545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 3500 0 0 {name=Rtn2 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 3470 0 0 {name=l1091 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2360 3530 0 0 {name=l1092 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 2340 3500 0 1 {name=l1093 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2300 3545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2720 3500 0 0 {name=Rtn12 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 3470 0 0 {name=l1094 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 2720 3530 0 0 {name=l1095 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 3500 0 1 {name=l1096 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2660 3545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 3800 0 0 {name=Rtn3 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 3770 0 0 {name=l1097 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 3830 0 0 {name=l1098 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 180 3800 0 1 {name=l1099 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 140 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 3800 0 0 {name=Rtn13 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 3770 0 0 {name=l1100 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 560 3830 0 0 {name=l1101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3800 0 1 {name=l1102 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 500 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 3800 0 0 {name=Rtn4 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 3770 0 0 {name=l1103 sig_type=std_logic lab=tn}
C {lab_pin.sym} 920 3830 0 0 {name=l1104 sig_type=std_logic lab=tn4}
C {lab_pin.sym} 900 3800 0 1 {name=l1105 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 860 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 3800 0 0 {name=Rtn14 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 3770 0 0 {name=l1106 sig_type=std_logic lab=tn4}
C {lab_pin.sym} 1280 3830 0 0 {name=l1107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 3800 0 1 {name=l1108 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1220 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 3800 0 0 {name=Rtn5 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 3770 0 0 {name=l1109 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1640 3830 0 0 {name=l1110 sig_type=std_logic lab=tn5}
C {lab_pin.sym} 1620 3800 0 1 {name=l1111 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1580 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 3800 0 0 {name=Rtn15 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3770 0 0 {name=l1112 sig_type=std_logic lab=tn5}
C {lab_pin.sym} 2000 3830 0 0 {name=l1113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 3800 0 1 {name=l1114 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1940 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 3800 0 0 {name=Rtn6 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 3770 0 0 {name=l1115 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2360 3830 0 0 {name=l1116 sig_type=std_logic lab=tn6}
C {lab_pin.sym} 2340 3800 0 1 {name=l1117 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2300 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2720 3800 0 0 {name=Rtn16 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 3770 0 0 {name=l1118 sig_type=std_logic lab=tn6}
C {lab_pin.sym} 2720 3830 0 0 {name=l1119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 3800 0 1 {name=l1120 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2660 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 4100 0 0 {name=Rtn7 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 4070 0 0 {name=l1121 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 4130 0 0 {name=l1122 sig_type=std_logic lab=tn7}
C {lab_pin.sym} 180 4100 0 1 {name=l1123 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 140 4145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 4100 0 0 {name=Rtn17 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 4070 0 0 {name=l1124 sig_type=std_logic lab=tn7}
C {lab_pin.sym} 560 4130 0 0 {name=l1125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4100 0 1 {name=l1126 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 500 4145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 4100 0 0 {name=Rtn8 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 4070 0 0 {name=l1127 sig_type=std_logic lab=tn}
C {lab_pin.sym} 920 4130 0 0 {name=l1128 sig_type=std_logic lab=tn8}
C {lab_pin.sym} 900 4100 0 1 {name=l1129 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 860 4145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 4100 0 0 {name=Rtn18 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 4070 0 0 {name=l1130 sig_type=std_logic lab=tn8}
C {lab_pin.sym} 1280 4130 0 0 {name=l1131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 4100 0 1 {name=l1132 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1220 4145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 4100 0 0 {name=Rtn9 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 4070 0 0 {name=l1133 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1640 4130 0 0 {name=l1134 sig_type=std_logic lab=tn9}
C {lab_pin.sym} 1620 4100 0 1 {name=l1135 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1580 4145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 4100 0 0 {name=Rtn19 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 4070 0 0 {name=l1136 sig_type=std_logic lab=tn9}
C {lab_pin.sym} 2000 4130 0 0 {name=l1137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 4100 0 1 {name=l1138 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 1940 4145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 4100 0 0 {name=Rtn10 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 4070 0 0 {name=l1139 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2360 4130 0 0 {name=l1140 sig_type=std_logic lab=tn10}
C {lab_pin.sym} 2340 4100 0 1 {name=l1141 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2300 4145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2720 4100 0 0 {name=Rtn20 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 4070 0 0 {name=l1142 sig_type=std_logic lab=tn10}
C {lab_pin.sym} 2720 4130 0 0 {name=l1143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 4100 0 1 {name=l1144 sig_type=std_logic lab=vss}
T {tail unit, 2 in series by 10 in parallel, 327 Ohm a tail exactly as 5 in parallel, 73 mV} 2660 4145 0 0 0.2 0.2 {}
