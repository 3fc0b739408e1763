v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_comp   StrongARM comparator with SR latch} 0 -700 0 0 0.6 0.6 {}
T {clk high evaluates, precharge to vdd while low} 0 -640 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=inn}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=clk}
C {opin.sym} -200 -200 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -160 0 0 {name=p6 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=Mtail W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {clocked tail, off when idle} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -400 0 0 {name=Minp W=24 L=1 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l7 sig_type=std_logic lab=dn}
C {lab_pin.sym} 540 -400 0 1 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -370 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {lvt, works down to 0.6 V CM} 500 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -400 0 0 {name=Minn W=24 L=1 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=l13 sig_type=std_logic lab=dp}
C {lab_pin.sym} 900 -400 0 1 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 940 -370 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {24 um2, pair sigma 1.6 mV} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -400 0 0 {name=Mlnn W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l19 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1260 -400 0 1 {name=l20 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1300 -370 0 0 {name=l21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1300 -400 0 0 {name=l22 sig_type=std_logic lab=vss}
T {latch n, 4 um2 for offset} 1220 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -400 0 0 {name=Mlnp W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 0 {name=l25 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1620 -400 0 1 {name=l26 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1660 -370 0 0 {name=l27 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1660 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {latch n, matched to Mlnn} 1580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=Mlpn W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l31 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1980 -400 0 1 {name=l32 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2020 -430 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -400 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {lvt: regenerates at 1.62 V, -40 C} 1940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=Mlpp W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l37 sig_type=std_logic lab=lp}
C {lab_pin.sym} 180 -100 0 1 {name=l38 sig_type=std_logic lab=ln}
C {lab_pin.sym} 220 -130 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {latch p, matched to Mlpn} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 0 {name=Mpcln W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -70 0 0 {name=l43 sig_type=std_logic lab=ln}
C {lab_pin.sym} 540 -100 0 1 {name=l44 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 -130 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {precharge, small for low load} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -100 0 0 {name=Mpclp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -70 0 0 {name=l49 sig_type=std_logic lab=lp}
C {lab_pin.sym} 900 -100 0 1 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 -130 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -100 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {precharge, small for low load} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -100 0 0 {name=Mpcdn W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -70 0 0 {name=l55 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1260 -100 0 1 {name=l56 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 -130 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -100 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {precharge, small for low load} 1220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -100 0 0 {name=Mpcdp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -70 0 0 {name=l61 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1620 -100 0 1 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1660 -130 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -100 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {precharge, small for low load} 1580 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=Mb1lnn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l67 sig_type=std_logic lab=ln_b}
C {lab_pin.sym} 1980 -100 0 1 {name=l68 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2020 -70 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l70 sig_type=std_logic lab=vss}
T {small, same load both sides} 1940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mb1lnp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l73 sig_type=std_logic lab=ln_b}
C {lab_pin.sym} 180 200 0 1 {name=l74 sig_type=std_logic lab=ln}
C {lab_pin.sym} 220 170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {small, same load both sides} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=Mb2lnn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 0 {name=l79 sig_type=std_logic lab=ln_s}
C {lab_pin.sym} 540 200 0 1 {name=l80 sig_type=std_logic lab=ln_b}
C {lab_pin.sym} 580 230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {drives the NAND input} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=Mb2lnp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l85 sig_type=std_logic lab=ln_s}
C {lab_pin.sym} 900 200 0 1 {name=l86 sig_type=std_logic lab=ln_b}
C {lab_pin.sym} 940 170 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {drives the NAND input} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=Mb1lpn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l91 sig_type=std_logic lab=lp_b}
C {lab_pin.sym} 1260 200 0 1 {name=l92 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1300 230 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {small, same load both sides} 1220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 200 0 0 {name=Mb1lpp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l97 sig_type=std_logic lab=lp_b}
C {lab_pin.sym} 1620 200 0 1 {name=l98 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1660 170 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {small, same load both sides} 1580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=Mb2lpn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l103 sig_type=std_logic lab=lp_s}
C {lab_pin.sym} 1980 200 0 1 {name=l104 sig_type=std_logic lab=lp_b}
C {lab_pin.sym} 2020 230 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l106 sig_type=std_logic lab=vss}
T {drives the NAND input} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=Mb2lpp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l109 sig_type=std_logic lab=lp_s}
C {lab_pin.sym} 180 500 0 1 {name=l110 sig_type=std_logic lab=lp_b}
C {lab_pin.sym} 220 470 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {drives the NAND input} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 500 0 0 {name=Msrppa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 530 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 500 0 1 {name=l116 sig_type=std_logic lab=ln_s}
C {lab_pin.sym} 580 470 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {NAND, minimum length} 500 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 500 0 0 {name=Msrppb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 530 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 500 0 1 {name=l122 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 470 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 500 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {NAND, cross-coupled input} 860 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 500 0 0 {name=Msrpna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l127 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 500 0 1 {name=l128 sig_type=std_logic lab=ln_s}
C {lab_pin.sym} 1300 530 0 0 {name=l129 sig_type=std_logic lab=moutp}
C {lab_pin.sym} 1300 500 0 0 {name=l130 sig_type=std_logic lab=vss}
T {NAND stack} 1220 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 500 0 0 {name=Msrpnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 470 0 0 {name=l133 sig_type=std_logic lab=moutp}
C {lab_pin.sym} 1620 500 0 1 {name=l134 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 530 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 500 0 0 {name=l136 sig_type=std_logic lab=vss}
T {NAND stack} 1580 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=Msrnpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l139 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 500 0 1 {name=l140 sig_type=std_logic lab=lp_s}
C {lab_pin.sym} 2020 470 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 500 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {NAND, minimum length} 1940 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=Msrnpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l145 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 800 0 1 {name=l146 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 770 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {NAND, cross-coupled input} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=Msrnna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 0 {name=l151 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 800 0 1 {name=l152 sig_type=std_logic lab=lp_s}
C {lab_pin.sym} 580 830 0 0 {name=l153 sig_type=std_logic lab=moutn}
C {lab_pin.sym} 580 800 0 0 {name=l154 sig_type=std_logic lab=vss}
T {NAND stack} 500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 800 0 0 {name=Msrnnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 770 0 0 {name=l157 sig_type=std_logic lab=moutn}
C {lab_pin.sym} 900 800 0 1 {name=l158 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 830 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 800 0 0 {name=l160 sig_type=std_logic lab=vss}
T {NAND stack} 860 845 0 0 0.2 0.2 {}
