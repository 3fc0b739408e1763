v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_dac   push-pull sign-magnitude trim DAC, 32 uA a side} 0 -700 0 0 0.6 0.6 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=Mu1 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=src0}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -400 0 0 {name=Mu2 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l5 sig_type=std_logic lab=src1}
C {lab_pin.sym} 540 -400 0 1 {name=l6 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 580 -370 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -400 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 500 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -400 0 0 {name=Mu3 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=l9 sig_type=std_logic lab=src1}
C {lab_pin.sym} 900 -400 0 1 {name=l10 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 -370 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -400 0 0 {name=Mu4 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l13 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1260 -400 0 1 {name=l14 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1220 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -400 0 0 {name=Mu5 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 0 {name=l17 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1620 -400 0 1 {name=l18 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1660 -370 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -400 0 0 {name=Mu6 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l21 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1980 -400 0 1 {name=l22 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 -370 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 -400 0 0 {name=Mu7 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -430 0 0 {name=l25 sig_type=std_logic lab=src2}
C {lab_pin.sym} 2340 -400 0 1 {name=l26 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2380 -370 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 2300 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -400 0 0 {name=Mu8 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 -430 0 0 {name=l29 sig_type=std_logic lab=src3}
C {lab_pin.sym} 2700 -400 0 1 {name=l30 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2740 -370 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 2660 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=Mu9 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l33 sig_type=std_logic lab=src3}
C {lab_pin.sym} 180 -100 0 1 {name=l34 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 -70 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -100 0 0 {name=Mu10 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l37 sig_type=std_logic lab=src3}
C {lab_pin.sym} 540 -100 0 1 {name=l38 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 580 -70 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -100 0 0 {name=Mu11 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=l41 sig_type=std_logic lab=src3}
C {lab_pin.sym} 900 -100 0 1 {name=l42 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 -70 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -100 0 0 {name=Mu12 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l45 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1260 -100 0 1 {name=l46 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 -70 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -100 0 0 {name=Mu13 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 0 {name=l49 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1620 -100 0 1 {name=l50 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1660 -70 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=Mu14 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l53 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1980 -100 0 1 {name=l54 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 -70 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l56 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 -100 0 0 {name=Mu15 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -130 0 0 {name=l57 sig_type=std_logic lab=src3}
C {lab_pin.sym} 2340 -100 0 1 {name=l58 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2380 -70 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -100 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 2300 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -100 0 0 {name=Mu16 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 -130 0 0 {name=l61 sig_type=std_logic lab=src4}
C {lab_pin.sym} 2700 -100 0 1 {name=l62 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2740 -70 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 2660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=Mu17 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l65 sig_type=std_logic lab=src4}
C {lab_pin.sym} 180 200 0 1 {name=l66 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 230 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 200 0 0 {name=Mu18 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 170 0 0 {name=l69 sig_type=std_logic lab=src4}
C {lab_pin.sym} 540 200 0 1 {name=l70 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 580 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 200 0 0 {name=Mu19 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l73 sig_type=std_logic lab=src4}
C {lab_pin.sym} 900 200 0 1 {name=l74 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 200 0 0 {name=Mu20 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l77 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1260 200 0 1 {name=l78 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 200 0 0 {name=Mu21 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l81 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1620 200 0 1 {name=l82 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1660 230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=Mu22 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l85 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1980 200 0 1 {name=l86 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 200 0 0 {name=Mu23 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l89 sig_type=std_logic lab=src4}
C {lab_pin.sym} 2340 200 0 1 {name=l90 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2380 230 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 2300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 200 0 0 {name=Mu24 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l93 sig_type=std_logic lab=src4}
C {lab_pin.sym} 2700 200 0 1 {name=l94 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2740 230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 2660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=Mu25 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l97 sig_type=std_logic lab=src4}
C {lab_pin.sym} 180 500 0 1 {name=l98 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 530 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l100 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 500 0 0 {name=Mu26 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 470 0 0 {name=l101 sig_type=std_logic lab=src4}
C {lab_pin.sym} 540 500 0 1 {name=l102 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 580 530 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l104 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 500 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 500 0 0 {name=Mu27 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 470 0 0 {name=l105 sig_type=std_logic lab=src4}
C {lab_pin.sym} 900 500 0 1 {name=l106 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 530 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 500 0 0 {name=l108 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 860 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 500 0 0 {name=Mu28 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l109 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1260 500 0 1 {name=l110 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 530 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 500 0 0 {name=l112 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1220 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 500 0 0 {name=Mu29 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 470 0 0 {name=l113 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1620 500 0 1 {name=l114 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1660 530 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 500 0 0 {name=l116 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1580 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=Mu30 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l117 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1980 500 0 1 {name=l118 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 530 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=l120 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 1940 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 500 0 0 {name=Mu31 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 470 0 0 {name=l121 sig_type=std_logic lab=src4}
C {lab_pin.sym} 2340 500 0 1 {name=l122 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2380 530 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l124 sig_type=std_logic lab=vss}
T {1.0 uA sink unit, long against flicker} 2300 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 500 0 0 {name=Mm0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 470 0 0 {name=l125 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2700 500 0 1 {name=l126 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 2740 530 0 0 {name=l127 sig_type=std_logic lab=src0}
C {lab_pin.sym} 2740 500 0 0 {name=l128 sig_type=std_logic lab=vss}
T {off at zero magnitude} 2660 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mm1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l129 sig_type=std_logic lab=sum}
C {lab_pin.sym} 180 800 0 1 {name=l130 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 220 830 0 0 {name=l131 sig_type=std_logic lab=src1}
C {lab_pin.sym} 220 800 0 0 {name=l132 sig_type=std_logic lab=vss}
T {off at zero magnitude} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=Mm2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 0 {name=l133 sig_type=std_logic lab=sum}
C {lab_pin.sym} 540 800 0 1 {name=l134 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 580 830 0 0 {name=l135 sig_type=std_logic lab=src2}
C {lab_pin.sym} 580 800 0 0 {name=l136 sig_type=std_logic lab=vss}
T {off at zero magnitude} 500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 800 0 0 {name=Mm3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 770 0 0 {name=l137 sig_type=std_logic lab=sum}
C {lab_pin.sym} 900 800 0 1 {name=l138 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 940 830 0 0 {name=l139 sig_type=std_logic lab=src3}
C {lab_pin.sym} 940 800 0 0 {name=l140 sig_type=std_logic lab=vss}
T {off at zero magnitude} 860 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=Mm4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l141 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1260 800 0 1 {name=l142 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 1300 830 0 0 {name=l143 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1300 800 0 0 {name=l144 sig_type=std_logic lab=vss}
T {off at zero magnitude} 1220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 800 0 0 {name=Msp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 770 0 0 {name=l145 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 800 0 1 {name=l146 sig_type=std_logic lab=dac5}
C {lab_pin.sym} 1660 830 0 0 {name=l147 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1660 800 0 0 {name=l148 sig_type=std_logic lab=vss}
T {dac5 high sinks from outp} 1580 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=Msn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l149 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 800 0 1 {name=l150 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 2020 830 0 0 {name=l151 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2020 800 0 0 {name=l152 sig_type=std_logic lab=vss}
T {dac5 low sinks from outn} 1940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 800 0 0 {name=Mup1 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 830 0 0 {name=l153 sig_type=std_logic lab=psrc0}
C {lab_pin.sym} 2340 800 0 1 {name=l154 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2380 770 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 2300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 800 0 0 {name=Mup2 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 830 0 0 {name=l157 sig_type=std_logic lab=psrc1}
C {lab_pin.sym} 2700 800 0 1 {name=l158 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2740 770 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 800 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 2660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=Mup3 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l161 sig_type=std_logic lab=psrc1}
C {lab_pin.sym} 180 1100 0 1 {name=l162 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 220 1070 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1100 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1100 0 0 {name=Mup4 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1130 0 0 {name=l165 sig_type=std_logic lab=psrc2}
C {lab_pin.sym} 540 1100 0 1 {name=l166 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 580 1070 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 500 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1100 0 0 {name=Mup5 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1130 0 0 {name=l169 sig_type=std_logic lab=psrc2}
C {lab_pin.sym} 900 1100 0 1 {name=l170 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 940 1070 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1100 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 860 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1100 0 0 {name=Mup6 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1130 0 0 {name=l173 sig_type=std_logic lab=psrc2}
C {lab_pin.sym} 1260 1100 0 1 {name=l174 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 1300 1070 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1100 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1220 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 1100 0 0 {name=Mup7 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 1130 0 0 {name=l177 sig_type=std_logic lab=psrc2}
C {lab_pin.sym} 1620 1100 0 1 {name=l178 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 1660 1070 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1100 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1580 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1100 0 0 {name=Mup8 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 0 {name=l181 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 1980 1100 0 1 {name=l182 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2020 1070 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1100 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1940 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 1100 0 0 {name=Mup9 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1130 0 0 {name=l185 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 2340 1100 0 1 {name=l186 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2380 1070 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1100 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 2300 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 1100 0 0 {name=Mup10 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 1130 0 0 {name=l189 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 2700 1100 0 1 {name=l190 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2740 1070 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1100 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 2660 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=Mup11 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l193 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 180 1400 0 1 {name=l194 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 220 1370 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1400 0 0 {name=Mup12 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1430 0 0 {name=l197 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 540 1400 0 1 {name=l198 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 580 1370 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1400 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 500 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1400 0 0 {name=Mup13 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1430 0 0 {name=l201 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 900 1400 0 1 {name=l202 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 940 1370 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1400 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 860 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1400 0 0 {name=Mup14 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1430 0 0 {name=l205 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 1260 1400 0 1 {name=l206 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 1300 1370 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1400 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1220 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 1400 0 0 {name=Mup15 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 1430 0 0 {name=l209 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 1620 1400 0 1 {name=l210 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 1660 1370 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1400 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1580 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1400 0 0 {name=Mup16 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 0 {name=l213 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 1980 1400 0 1 {name=l214 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2020 1370 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1400 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1940 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 1400 0 0 {name=Mup17 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1430 0 0 {name=l217 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 2340 1400 0 1 {name=l218 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2380 1370 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1400 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 2300 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 1400 0 0 {name=Mup18 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 1430 0 0 {name=l221 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 2700 1400 0 1 {name=l222 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2740 1370 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1400 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 2660 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1700 0 0 {name=Mup19 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1730 0 0 {name=l225 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 180 1700 0 1 {name=l226 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 220 1670 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1700 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 140 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1700 0 0 {name=Mup20 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1730 0 0 {name=l229 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 540 1700 0 1 {name=l230 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 580 1670 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1700 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 500 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1700 0 0 {name=Mup21 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1730 0 0 {name=l233 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 900 1700 0 1 {name=l234 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 940 1670 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1700 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 860 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1700 0 0 {name=Mup22 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 0 {name=l237 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 1260 1700 0 1 {name=l238 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 1300 1670 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1700 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1220 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 1700 0 0 {name=Mup23 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 1730 0 0 {name=l241 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 1620 1700 0 1 {name=l242 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 1660 1670 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1700 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1580 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1700 0 0 {name=Mup24 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1730 0 0 {name=l245 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 1980 1700 0 1 {name=l246 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2020 1670 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1700 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1940 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 1700 0 0 {name=Mup25 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1730 0 0 {name=l249 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 2340 1700 0 1 {name=l250 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2380 1670 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1700 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 2300 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 1700 0 0 {name=Mup26 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 1730 0 0 {name=l253 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 2700 1700 0 1 {name=l254 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2740 1670 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1700 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 2660 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2000 0 0 {name=Mup27 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l257 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 180 2000 0 1 {name=l258 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 220 1970 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2000 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 140 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2000 0 0 {name=Mup28 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 2030 0 0 {name=l261 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 540 2000 0 1 {name=l262 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 580 1970 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2000 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 500 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 2000 0 0 {name=Mup29 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 2030 0 0 {name=l265 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 900 2000 0 1 {name=l266 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 940 1970 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2000 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 860 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 2000 0 0 {name=Mup30 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 2030 0 0 {name=l269 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 1260 2000 0 1 {name=l270 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 1300 1970 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2000 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1220 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 2000 0 0 {name=Mup31 W=3 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 2030 0 0 {name=l273 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 1620 2000 0 1 {name=l274 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 1660 1970 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2000 0 0 {name=l276 sig_type=std_logic lab=vdd}
T {1.0 uA source unit, saturated at 0.35 V} 1580 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=Mmp0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 0 {name=l277 sig_type=std_logic lab=psum}
C {lab_pin.sym} 1980 2000 0 1 {name=l278 sig_type=std_logic lab=dac0_b}
C {lab_pin.sym} 2020 1970 0 0 {name=l279 sig_type=std_logic lab=psrc0}
C {lab_pin.sym} 2020 2000 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {off at zero magnitude} 1940 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 2000 0 0 {name=Mmp1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2030 0 0 {name=l281 sig_type=std_logic lab=psum}
C {lab_pin.sym} 2340 2000 0 1 {name=l282 sig_type=std_logic lab=dac1_b}
C {lab_pin.sym} 2380 1970 0 0 {name=l283 sig_type=std_logic lab=psrc1}
C {lab_pin.sym} 2380 2000 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {off at zero magnitude} 2300 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2000 0 0 {name=Mmp2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 2030 0 0 {name=l285 sig_type=std_logic lab=psum}
C {lab_pin.sym} 2700 2000 0 1 {name=l286 sig_type=std_logic lab=dac2_b}
C {lab_pin.sym} 2740 1970 0 0 {name=l287 sig_type=std_logic lab=psrc2}
C {lab_pin.sym} 2740 2000 0 0 {name=l288 sig_type=std_logic lab=vdd}
T {off at zero magnitude} 2660 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2300 0 0 {name=Mmp3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2330 0 0 {name=l289 sig_type=std_logic lab=psum}
C {lab_pin.sym} 180 2300 0 1 {name=l290 sig_type=std_logic lab=dac3_b}
C {lab_pin.sym} 220 2270 0 0 {name=l291 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 220 2300 0 0 {name=l292 sig_type=std_logic lab=vdd}
T {off at zero magnitude} 140 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2300 0 0 {name=Mmp4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2330 0 0 {name=l293 sig_type=std_logic lab=psum}
C {lab_pin.sym} 540 2300 0 1 {name=l294 sig_type=std_logic lab=dac4_b}
C {lab_pin.sym} 580 2270 0 0 {name=l295 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 580 2300 0 0 {name=l296 sig_type=std_logic lab=vdd}
T {off at zero magnitude} 500 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2300 0 0 {name=Mtn W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2330 0 0 {name=l297 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 2300 0 1 {name=l298 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 940 2270 0 0 {name=l299 sig_type=std_logic lab=psum}
C {lab_pin.sym} 940 2300 0 0 {name=l300 sig_type=std_logic lab=vdd}
T {dac5 high sources into outn} 860 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2300 0 0 {name=Mtp W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2330 0 0 {name=l301 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 2300 0 1 {name=l302 sig_type=std_logic lab=dac5}
C {lab_pin.sym} 1300 2270 0 0 {name=l303 sig_type=std_logic lab=psum}
C {lab_pin.sym} 1300 2300 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {dac5 low sources into outp} 1220 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2300 0 0 {name=Min W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2270 0 0 {name=l305 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 1620 2300 0 1 {name=l306 sig_type=std_logic lab=dac5}
C {lab_pin.sym} 1660 2330 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2300 0 0 {name=l308 sig_type=std_logic lab=vss}
T {sign inverter, minimum size} 1580 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2300 0 0 {name=Mip W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2330 0 0 {name=l309 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 1980 2300 0 1 {name=l310 sig_type=std_logic lab=dac5}
C {lab_pin.sym} 2020 2270 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2300 0 0 {name=l312 sig_type=std_logic lab=vdd}
T {sign inverter, minimum size} 1940 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 2300 0 0 {name=Mkn0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2270 0 0 {name=l313 sig_type=std_logic lab=dac0_b}
C {lab_pin.sym} 2340 2300 0 1 {name=l314 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 2380 2330 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 2300 0 0 {name=l316 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 2300 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2300 0 0 {name=Mkp0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 2330 0 0 {name=l317 sig_type=std_logic lab=dac0_b}
C {lab_pin.sym} 2700 2300 0 1 {name=l318 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 2740 2270 0 0 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 2300 0 0 {name=l320 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 2660 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=Mkn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l321 sig_type=std_logic lab=dac1_b}
C {lab_pin.sym} 180 2600 0 1 {name=l322 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 220 2630 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2600 0 0 {name=l324 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 140 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2600 0 0 {name=Mkp1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2630 0 0 {name=l325 sig_type=std_logic lab=dac1_b}
C {lab_pin.sym} 540 2600 0 1 {name=l326 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 580 2570 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2600 0 0 {name=l328 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 500 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2600 0 0 {name=Mkn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2570 0 0 {name=l329 sig_type=std_logic lab=dac2_b}
C {lab_pin.sym} 900 2600 0 1 {name=l330 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 940 2630 0 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2600 0 0 {name=l332 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 860 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2600 0 0 {name=Mkp2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2630 0 0 {name=l333 sig_type=std_logic lab=dac2_b}
C {lab_pin.sym} 1260 2600 0 1 {name=l334 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1300 2570 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2600 0 0 {name=l336 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 1220 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2600 0 0 {name=Mkn3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2570 0 0 {name=l337 sig_type=std_logic lab=dac3_b}
C {lab_pin.sym} 1620 2600 0 1 {name=l338 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 1660 2630 0 0 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2600 0 0 {name=l340 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 1580 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2600 0 0 {name=Mkp3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2630 0 0 {name=l341 sig_type=std_logic lab=dac3_b}
C {lab_pin.sym} 1980 2600 0 1 {name=l342 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 2020 2570 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2600 0 0 {name=l344 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 1940 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 2600 0 0 {name=Mkn4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2570 0 0 {name=l345 sig_type=std_logic lab=dac4_b}
C {lab_pin.sym} 2340 2600 0 1 {name=l346 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 2380 2630 0 0 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 2600 0 0 {name=l348 sig_type=std_logic lab=vss}
T {bit inverter, minimum size} 2300 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2600 0 0 {name=Mkp4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 2630 0 0 {name=l349 sig_type=std_logic lab=dac4_b}
C {lab_pin.sym} 2700 2600 0 1 {name=l350 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 2740 2570 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 2600 0 0 {name=l352 sig_type=std_logic lab=vdd}
T {bit inverter, minimum size} 2660 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2900 0 0 {name=Mc0 W=0.42 L=10.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2870 0 0 {name=l353 sig_type=std_logic lab=dac0_b}
C {lab_pin.sym} 180 2900 0 1 {name=l354 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 220 2930 0 0 {name=l355 sig_type=std_logic lab=dac0_b}
C {lab_pin.sym} 220 2900 0 0 {name=l356 sig_type=std_logic lab=vss}
T {takes back the charge bit 0 gives vdac} 140 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 2900 0 0 {name=Mc1 W=0.53 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 2870 0 0 {name=l357 sig_type=std_logic lab=dac1_b}
C {lab_pin.sym} 540 2900 0 1 {name=l358 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 580 2930 0 0 {name=l359 sig_type=std_logic lab=dac1_b}
C {lab_pin.sym} 580 2900 0 0 {name=l360 sig_type=std_logic lab=vss}
T {takes back the charge bit 1 gives vdac} 500 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 2900 0 0 {name=Mc2 W=1.05 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 2870 0 0 {name=l361 sig_type=std_logic lab=dac2_b}
C {lab_pin.sym} 900 2900 0 1 {name=l362 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 2930 0 0 {name=l363 sig_type=std_logic lab=dac2_b}
C {lab_pin.sym} 940 2900 0 0 {name=l364 sig_type=std_logic lab=vss}
T {takes back the charge bit 2 gives vdac} 860 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 2900 0 0 {name=Mc3 W=2.11 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 2870 0 0 {name=l365 sig_type=std_logic lab=dac3_b}
C {lab_pin.sym} 1260 2900 0 1 {name=l366 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1300 2930 0 0 {name=l367 sig_type=std_logic lab=dac3_b}
C {lab_pin.sym} 1300 2900 0 0 {name=l368 sig_type=std_logic lab=vss}
T {takes back the charge bit 3 gives vdac} 1220 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 2900 0 0 {name=Mc4 W=4.22 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 2870 0 0 {name=l369 sig_type=std_logic lab=dac4_b}
C {lab_pin.sym} 1620 2900 0 1 {name=l370 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1660 2930 0 0 {name=l371 sig_type=std_logic lab=dac4_b}
C {lab_pin.sym} 1660 2900 0 0 {name=l372 sig_type=std_logic lab=vss}
T {takes back the charge bit 4 gives vdac} 1580 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2900 0 0 {name=Mcp0 W=0.84 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2930 0 0 {name=l373 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 1980 2900 0 1 {name=l374 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2020 2870 0 0 {name=l375 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 2020 2900 0 0 {name=l376 sig_type=std_logic lab=vdd}
T {takes back the charge bit 0 gives vdacp} 1940 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 2900 0 0 {name=Mcp1 W=1.67 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 2930 0 0 {name=l377 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 2340 2900 0 1 {name=l378 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2380 2870 0 0 {name=l379 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 2380 2900 0 0 {name=l380 sig_type=std_logic lab=vdd}
T {takes back the charge bit 1 gives vdacp} 2300 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 2900 0 0 {name=Mcp2 W=3.35 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 2930 0 0 {name=l381 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 2700 2900 0 1 {name=l382 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2740 2870 0 0 {name=l383 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 2740 2900 0 0 {name=l384 sig_type=std_logic lab=vdd}
T {takes back the charge bit 2 gives vdacp} 2660 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3200 0 0 {name=Mcp3 W=6.7 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=l385 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 180 3200 0 1 {name=l386 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 220 3170 0 0 {name=l387 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 220 3200 0 0 {name=l388 sig_type=std_logic lab=vdd}
T {takes back the charge bit 3 gives vdacp} 140 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 3200 0 0 {name=Mcp4 W=13.39 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 3230 0 0 {name=l389 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 540 3200 0 1 {name=l390 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 580 3170 0 0 {name=l391 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 580 3200 0 0 {name=l392 sig_type=std_logic lab=vdd}
T {takes back the charge bit 4 gives vdacp} 500 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 3200 0 0 {name=Mfd W=4 L=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 3170 0 0 {name=l393 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 900 3200 0 1 {name=l394 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 940 3230 0 0 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 3200 0 0 {name=l396 sig_type=std_logic lab=vss}
T {four sink units feed the source line} 860 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 3200 0 0 {name=Mpd W=12 L=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 3230 0 0 {name=l397 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 1260 3200 0 1 {name=l398 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 1300 3170 0 0 {name=l399 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 3200 0 0 {name=l400 sig_type=std_logic lab=vdd}
T {four source units as the diode} 1220 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 3200 0 0 {name=Rfp L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 3170 0 0 {name=l401 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 1640 3230 0 0 {name=l402 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 1620 3200 0 1 {name=l403 sig_type=std_logic lab=vss}
T {75 kOhm, source line filter} 1580 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3200 0 0 {name=Cfp model=cap_mim_m3_1 W=141 L=141 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3170 0 0 {name=l404 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} 2000 3230 0 0 {name=l405 sig_type=std_logic lab=vdd}
T {40 pF to vdd, source line filter} 1940 3245 0 0 0.2 0.2 {}
