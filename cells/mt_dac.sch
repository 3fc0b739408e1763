v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_dac   sign-magnitude trim DAC, 59 uA full scale} 0 -700 0 0 0.6 0.6 {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vss}
C {opin.sym} -200 -320 0 0 {name=p2 lab=outp}
C {opin.sym} -200 -280 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=dac0}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=dac1}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=dac2}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=dac3}
C {ipin.sym} -200 -80 0 0 {name=p8 lab=dac4}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=dac5}
C {ipin.sym} -200 0 0 0 {name=p10 lab=vdac}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=Mu1 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=src0}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -400 0 0 {name=Mm0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l7 sig_type=std_logic lab=sum}
C {lab_pin.sym} 540 -400 0 1 {name=l8 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 580 -370 0 0 {name=l9 sig_type=std_logic lab=src0}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {off at zero magnitude} 500 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -400 0 0 {name=Mu2 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=l13 sig_type=std_logic lab=src1}
C {lab_pin.sym} 900 -400 0 1 {name=l14 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -400 0 0 {name=Mu3 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l19 sig_type=std_logic lab=src1}
C {lab_pin.sym} 1260 -400 0 1 {name=l20 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 -370 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -400 0 0 {name=l22 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1220 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -400 0 0 {name=Mm1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 0 {name=l25 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1620 -400 0 1 {name=l26 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1660 -370 0 0 {name=l27 sig_type=std_logic lab=src1}
C {lab_pin.sym} 1660 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {off at zero magnitude} 1580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=Mu4 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l31 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1980 -400 0 1 {name=l32 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 -370 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l34 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -400 0 0 {name=Mu5 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -430 0 0 {name=l37 sig_type=std_logic lab=src2}
C {lab_pin.sym} 2340 -400 0 1 {name=l38 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2380 -370 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 2300 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -400 0 0 {name=Mu6 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -430 0 0 {name=l43 sig_type=std_logic lab=src2}
C {lab_pin.sym} 2700 -400 0 1 {name=l44 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2740 -370 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 2660 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Mu7 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l49 sig_type=std_logic lab=src2}
C {lab_pin.sym} 180 -100 0 1 {name=l50 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 -70 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 0 {name=Mm2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l55 sig_type=std_logic lab=sum}
C {lab_pin.sym} 540 -100 0 1 {name=l56 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 580 -70 0 0 {name=l57 sig_type=std_logic lab=src2}
C {lab_pin.sym} 580 -100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {off at zero magnitude} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 0 {name=Mu8 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=l61 sig_type=std_logic lab=src3}
C {lab_pin.sym} 900 -100 0 1 {name=l62 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 -70 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=Mu9 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l67 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1260 -100 0 1 {name=l68 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 -70 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -100 0 0 {name=l70 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -100 0 0 {name=Mu10 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 0 {name=l73 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1620 -100 0 1 {name=l74 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1660 -70 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=Mu11 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l79 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1980 -100 0 1 {name=l80 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 -70 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l82 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -100 0 0 {name=Mu12 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -130 0 0 {name=l85 sig_type=std_logic lab=src3}
C {lab_pin.sym} 2340 -100 0 1 {name=l86 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2380 -70 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -100 0 0 {name=l88 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 2300 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -100 0 0 {name=Mu13 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -130 0 0 {name=l91 sig_type=std_logic lab=src3}
C {lab_pin.sym} 2700 -100 0 1 {name=l92 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2740 -70 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -100 0 0 {name=l94 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 2660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mu14 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l97 sig_type=std_logic lab=src3}
C {lab_pin.sym} 180 200 0 1 {name=l98 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=Mu15 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 0 {name=l103 sig_type=std_logic lab=src3}
C {lab_pin.sym} 540 200 0 1 {name=l104 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 580 230 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l106 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=Mm3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l109 sig_type=std_logic lab=sum}
C {lab_pin.sym} 900 200 0 1 {name=l110 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 940 230 0 0 {name=l111 sig_type=std_logic lab=src3}
C {lab_pin.sym} 940 200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {off at zero magnitude} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=Mu16 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l115 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1260 200 0 1 {name=l116 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 230 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=Mu17 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l121 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1620 200 0 1 {name=l122 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1660 230 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=Mu18 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l127 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1980 200 0 1 {name=l128 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 230 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l130 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 200 0 0 {name=Mu19 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l133 sig_type=std_logic lab=src4}
C {lab_pin.sym} 2340 200 0 1 {name=l134 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2380 230 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l136 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 2300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 200 0 0 {name=Mu20 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l139 sig_type=std_logic lab=src4}
C {lab_pin.sym} 2700 200 0 1 {name=l140 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2740 230 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 200 0 0 {name=l142 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 2660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=Mu21 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l145 sig_type=std_logic lab=src4}
C {lab_pin.sym} 180 500 0 1 {name=l146 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 530 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l148 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 500 0 0 {name=Mu22 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 470 0 0 {name=l151 sig_type=std_logic lab=src4}
C {lab_pin.sym} 540 500 0 1 {name=l152 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 580 530 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l154 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 500 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 500 0 0 {name=Mu23 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 470 0 0 {name=l157 sig_type=std_logic lab=src4}
C {lab_pin.sym} 900 500 0 1 {name=l158 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 530 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 500 0 0 {name=l160 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 860 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 500 0 0 {name=Mu24 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l163 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1260 500 0 1 {name=l164 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 530 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 500 0 0 {name=l166 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1220 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 500 0 0 {name=Mu25 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 470 0 0 {name=l169 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1620 500 0 1 {name=l170 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1660 530 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 500 0 0 {name=l172 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1580 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=Mu26 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l175 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1980 500 0 1 {name=l176 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 530 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=l178 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 1940 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 500 0 0 {name=Mu27 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 470 0 0 {name=l181 sig_type=std_logic lab=src4}
C {lab_pin.sym} 2340 500 0 1 {name=l182 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2380 530 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l184 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 2300 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 500 0 0 {name=Mu28 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 470 0 0 {name=l187 sig_type=std_logic lab=src4}
C {lab_pin.sym} 2700 500 0 1 {name=l188 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2740 530 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 500 0 0 {name=l190 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 2660 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mu29 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l193 sig_type=std_logic lab=src4}
C {lab_pin.sym} 180 800 0 1 {name=l194 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 830 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l196 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=Mu30 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 0 {name=l199 sig_type=std_logic lab=src4}
C {lab_pin.sym} 540 800 0 1 {name=l200 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 580 830 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l202 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 800 0 0 {name=Mu31 W=1 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 770 0 0 {name=l205 sig_type=std_logic lab=src4}
C {lab_pin.sym} 900 800 0 1 {name=l206 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 830 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 800 0 0 {name=l208 sig_type=std_logic lab=vss}
T {1.9 uA unit, small for little gate charge} 860 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=Mm4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l211 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1260 800 0 1 {name=l212 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 1300 830 0 0 {name=l213 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1300 800 0 0 {name=l214 sig_type=std_logic lab=vss}
T {off at zero magnitude} 1220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 800 0 0 {name=Msp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 770 0 0 {name=l217 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 800 0 1 {name=l218 sig_type=std_logic lab=dac5}
C {lab_pin.sym} 1660 830 0 0 {name=l219 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1660 800 0 0 {name=l220 sig_type=std_logic lab=vss}
T {dac5 high sinks from outp} 1580 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=Msn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l223 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 800 0 1 {name=l224 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 2020 830 0 0 {name=l225 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2020 800 0 0 {name=l226 sig_type=std_logic lab=vss}
T {dac5 low sinks from outn} 1940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 800 0 0 {name=Min W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 770 0 0 {name=l229 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 2340 800 0 1 {name=l230 sig_type=std_logic lab=dac5}
C {lab_pin.sym} 2380 830 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 800 0 0 {name=l232 sig_type=std_logic lab=vss}
T {sign inverter, minimum size} 2300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 800 0 0 {name=Mip W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 830 0 0 {name=l235 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 2700 800 0 1 {name=l236 sig_type=std_logic lab=dac5}
C {lab_pin.sym} 2740 770 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 800 0 0 {name=l238 sig_type=std_logic lab=vdd}
T {sign inverter, minimum size} 2660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=Mkn0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l300 sig_type=std_logic lab=dac0_b}
C {lab_pin.sym} 180 1100 0 1 {name=l301 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 220 1130 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l303 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1100 0 0 {name=Mkp0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1130 0 0 {name=l304 sig_type=std_logic lab=dac0_b}
C {lab_pin.sym} 540 1100 0 1 {name=l305 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 580 1070 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l307 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 500 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1100 0 0 {name=Mc0 W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1070 0 0 {name=l308 sig_type=std_logic lab=dac0_b}
C {lab_pin.sym} 900 1100 0 1 {name=l309 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 1130 0 0 {name=l310 sig_type=std_logic lab=dac0_b}
C {lab_pin.sym} 940 1100 0 0 {name=l311 sig_type=std_logic lab=vss}
T {takes back the charge bit 0 gives vdac} 860 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=Mkn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l312 sig_type=std_logic lab=dac1_b}
C {lab_pin.sym} 1260 1100 0 1 {name=l313 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1300 1130 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1100 0 0 {name=l315 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 1220 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1100 0 0 {name=Mkp1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1130 0 0 {name=l316 sig_type=std_logic lab=dac1_b}
C {lab_pin.sym} 1620 1100 0 1 {name=l317 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1660 1070 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1100 0 0 {name=l319 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 1580 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=Mc1 W=0.63 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l320 sig_type=std_logic lab=dac1_b}
C {lab_pin.sym} 1980 1100 0 1 {name=l321 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 1130 0 0 {name=l322 sig_type=std_logic lab=dac1_b}
C {lab_pin.sym} 2020 1100 0 0 {name=l323 sig_type=std_logic lab=vss}
T {takes back the charge bit 1 gives vdac} 1940 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1100 0 0 {name=Mkn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1070 0 0 {name=l324 sig_type=std_logic lab=dac2_b}
C {lab_pin.sym} 2340 1100 0 1 {name=l325 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 2380 1130 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1100 0 0 {name=l327 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 2300 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1100 0 0 {name=Mkp2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1130 0 0 {name=l328 sig_type=std_logic lab=dac2_b}
C {lab_pin.sym} 2700 1100 0 1 {name=l329 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 2740 1070 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1100 0 0 {name=l331 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 2660 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Mc2 W=1.26 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l332 sig_type=std_logic lab=dac2_b}
C {lab_pin.sym} 180 1400 0 1 {name=l333 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 1430 0 0 {name=l334 sig_type=std_logic lab=dac2_b}
C {lab_pin.sym} 220 1400 0 0 {name=l335 sig_type=std_logic lab=vss}
T {takes back the charge bit 2 gives vdac} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1400 0 0 {name=Mkn3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1370 0 0 {name=l336 sig_type=std_logic lab=dac3_b}
C {lab_pin.sym} 540 1400 0 1 {name=l337 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 580 1430 0 0 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l339 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 500 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1400 0 0 {name=Mkp3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1430 0 0 {name=l340 sig_type=std_logic lab=dac3_b}
C {lab_pin.sym} 900 1400 0 1 {name=l341 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 940 1370 0 0 {name=l342 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1400 0 0 {name=l343 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 860 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=Mc3 W=2.5 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=l344 sig_type=std_logic lab=dac3_b}
C {lab_pin.sym} 1260 1400 0 1 {name=l345 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 1430 0 0 {name=l346 sig_type=std_logic lab=dac3_b}
C {lab_pin.sym} 1300 1400 0 0 {name=l347 sig_type=std_logic lab=vss}
T {takes back the charge bit 3 gives vdac} 1220 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1400 0 0 {name=Mkn4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1370 0 0 {name=l348 sig_type=std_logic lab=dac4_b}
C {lab_pin.sym} 1620 1400 0 1 {name=l349 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 1660 1430 0 0 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1400 0 0 {name=l351 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 1580 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=Mkp4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 0 {name=l352 sig_type=std_logic lab=dac4_b}
C {lab_pin.sym} 1980 1400 0 1 {name=l353 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 2020 1370 0 0 {name=l354 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1400 0 0 {name=l355 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 1940 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1400 0 0 {name=Mc4 W=5.0 L=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1370 0 0 {name=l356 sig_type=std_logic lab=dac4_b}
C {lab_pin.sym} 2340 1400 0 1 {name=l357 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2380 1430 0 0 {name=l358 sig_type=std_logic lab=dac4_b}
C {lab_pin.sym} 2380 1400 0 0 {name=l359 sig_type=std_logic lab=vss}
T {takes back the charge bit 4 gives vdac} 2300 1445 0 0 0.2 0.2 {}
