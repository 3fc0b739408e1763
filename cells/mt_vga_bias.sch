v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mt_vga_bias   tail and DAC references, input CM sense} 0 -700 0 0 0.6 0.6 {}
T {tail and DAC currents go as Vgs over res_high_po plus a beta-multiplier share, so I RL holds over corners} 0 -640 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=inn}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 -200 0 0 {name=p5 lab=vtail}
C {opin.sym} -200 -160 0 0 {name=p6 lab=vcmi}
C {opin.sym} -200 -120 0 0 {name=p7 lab=vdac}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mb1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l200 sig_type=std_logic lab=bs1}
C {lab_pin.sym} 180 800 0 1 {name=l201 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 830 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l203 sig_type=std_logic lab=vss}
T {two in series on vbn, 2.2 uA} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=Mb2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 0 {name=l204 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 800 0 1 {name=l205 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 830 0 0 {name=l206 sig_type=std_logic lab=bs1}
C {lab_pin.sym} 580 800 0 0 {name=l207 sig_type=std_logic lab=vss}
T {two in series on vbn, 2.2 uA} 500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 800 0 0 {name=Mpd W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 830 0 0 {name=l208 sig_type=std_logic lab=pd}
C {lab_pin.sym} 900 800 0 1 {name=l209 sig_type=std_logic lab=pd}
C {lab_pin.sym} 940 770 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l211 sig_type=std_logic lab=vdd}
T {lvt for room at 1.62 V, -40 C} 860 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 800 0 0 {name=Mpb W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 830 0 0 {name=l212 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1260 800 0 1 {name=l213 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1300 770 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 800 0 0 {name=l215 sig_type=std_logic lab=vdd}
T {1.1 uA into M1} 1220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 800 0 0 {name=M1 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 770 0 0 {name=l216 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1620 800 0 1 {name=l217 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1660 830 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 800 0 0 {name=l219 sig_type=std_logic lab=vss}
T {near threshold, Vgs sets I R} 1580 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 800 0 0 {name=M2 W=24 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l220 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1980 800 0 1 {name=l221 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 830 0 0 {name=l222 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2020 800 0 0 {name=l223 sig_type=std_logic lab=vss}
T {follower, lvt for room on d1} 1940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2360 800 0 0 {name=R2 L=290 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 770 0 0 {name=l224 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2360 830 0 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 800 0 1 {name=l226 sig_type=std_logic lab=vss}
T {Vgs of M1 over 290 kOhm} 2300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 800 0 0 {name=Cc model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l227 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2720 830 0 0 {name=l228 sig_type=std_logic lab=vss}
T {0.5 pF, dominant pole of M1-M2} 2660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=Mpv W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l229 sig_type=std_logic lab=pv}
C {lab_pin.sym} 180 1100 0 1 {name=l230 sig_type=std_logic lab=pv}
C {lab_pin.sym} 220 1070 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1100 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {short for room above vx} 140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1100 0 0 {name=Mpm W=8.46 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1130 0 0 {name=l233 sig_type=std_logic lab=vt}
C {lab_pin.sym} 540 1100 0 1 {name=l234 sig_type=std_logic lab=pv}
C {lab_pin.sym} 580 1070 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {1.06 of the Vgs/R share, the extra falls hot} 500 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1100 0 0 {name=Mpx W=3.9 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1130 0 0 {name=l237 sig_type=std_logic lab=vt}
C {lab_pin.sym} 900 1100 0 1 {name=l238 sig_type=std_logic lab=pd}
C {lab_pin.sym} 940 1070 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1100 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {beta share, 0.93 of half, more current hot} 860 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=Mr W=12 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l241 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1260 1100 0 1 {name=l242 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1300 1130 0 0 {name=l243 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1300 1100 0 0 {name=l244 sig_type=std_logic lab=vss}
T {one tail finger, 4.5 uA} 1220 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 1100 0 0 {name=Rr1 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1070 0 0 {name=l245 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1640 1130 0 0 {name=l246 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 1620 1100 0 1 {name=l247 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 1580 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 1100 0 0 {name=Rr2 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1070 0 0 {name=l248 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 2000 1130 0 0 {name=l249 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 1980 1100 0 1 {name=l250 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 1940 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 1100 0 0 {name=Rr3 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 1070 0 0 {name=l251 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 2360 1130 0 0 {name=l252 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 2340 1100 0 1 {name=l253 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 2300 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2720 1100 0 0 {name=Rr4 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1070 0 0 {name=l254 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 2720 1130 0 0 {name=l255 sig_type=std_logic lab=rr4}
C {lab_pin.sym} 2700 1100 0 1 {name=l256 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 2660 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1400 0 0 {name=Rr5 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l257 sig_type=std_logic lab=rr4}
C {lab_pin.sym} 200 1430 0 0 {name=l258 sig_type=std_logic lab=rr5}
C {lab_pin.sym} 180 1400 0 1 {name=l259 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 1400 0 0 {name=Rr6 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 1370 0 0 {name=l260 sig_type=std_logic lab=rr5}
C {lab_pin.sym} 560 1430 0 0 {name=l261 sig_type=std_logic lab=rr6}
C {lab_pin.sym} 540 1400 0 1 {name=l262 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 500 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 1400 0 0 {name=Rr7 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1370 0 0 {name=l263 sig_type=std_logic lab=rr6}
C {lab_pin.sym} 920 1430 0 0 {name=l264 sig_type=std_logic lab=rr7}
C {lab_pin.sym} 900 1400 0 1 {name=l265 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 860 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 1400 0 0 {name=Rr8 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1370 0 0 {name=l266 sig_type=std_logic lab=rr7}
C {lab_pin.sym} 1280 1430 0 0 {name=l267 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 1260 1400 0 1 {name=l268 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 1220 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 1400 0 0 {name=Rr9 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1370 0 0 {name=l269 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 1640 1430 0 0 {name=l270 sig_type=std_logic lab=rr9}
C {lab_pin.sym} 1620 1400 0 1 {name=l271 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 1580 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 1400 0 0 {name=Rr10 L=6.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1370 0 0 {name=l272 sig_type=std_logic lab=rr9}
C {lab_pin.sym} 2000 1430 0 0 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1400 0 1 {name=l274 sig_type=std_logic lab=vss}
T {tail unit, 10 in series} 1940 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2360 1400 0 0 {name=Rf L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 1370 0 0 {name=l275 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2360 1430 0 0 {name=l276 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 2340 1400 0 1 {name=l277 sig_type=std_logic lab=vss}
T {200 kOhm, ref noise filter} 2300 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 1400 0 0 {name=Cf model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 0 {name=l278 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 2720 1430 0 0 {name=l279 sig_type=std_logic lab=vss}
T {4 pF, corner near 0.2 MHz} 2660 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1700 0 0 {name=Mpdac W=15.1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1730 0 0 {name=l280 sig_type=std_logic lab=dg}
C {lab_pin.sym} 180 1700 0 1 {name=l281 sig_type=std_logic lab=pv}
C {lab_pin.sym} 220 1670 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1700 0 0 {name=l283 sig_type=std_logic lab=vdd}
T {4.3 uA, DAC line only, range at ff 85 C} 140 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1700 0 0 {name=Mdd W=4 L=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1670 0 0 {name=l284 sig_type=std_logic lab=dg}
C {lab_pin.sym} 540 1700 0 1 {name=l285 sig_type=std_logic lab=dg}
C {lab_pin.sym} 580 1730 0 0 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1700 0 0 {name=l287 sig_type=std_logic lab=vss}
T {four sink units as the diode} 500 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 1700 0 0 {name=Rfd L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1670 0 0 {name=l288 sig_type=std_logic lab=dg}
C {lab_pin.sym} 920 1730 0 0 {name=l289 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 900 1700 0 1 {name=l290 sig_type=std_logic lab=vss}
T {100 kOhm, DAC line filter} 860 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1700 0 0 {name=Cfd model=cap_mim_m3_1 W=141 L=141 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 0 {name=l291 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1280 1730 0 0 {name=l292 sig_type=std_logic lab=vss}
T {40 pF, swallows the trial kicks} 1220 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 1700 0 0 {name=Rcp L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1670 0 0 {name=l293 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1640 1730 0 0 {name=l294 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1620 1700 0 1 {name=l295 sig_type=std_logic lab=vss}
T {200 kOhm, light on the source} 1580 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1700 0 0 {name=Rcn L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1670 0 0 {name=l296 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2000 1730 0 0 {name=l297 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1980 1700 0 1 {name=l298 sig_type=std_logic lab=vss}
T {200 kOhm, light on the source} 1940 1745 0 0 0.2 0.2 {}
