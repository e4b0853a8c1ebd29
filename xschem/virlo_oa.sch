v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=IN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=REF}
C {opin.sym} -300 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 240 0 0 {name=p7 lab=VBP}
C {ipin.sym} -300 280 0 0 {name=p8 lab=VBN}
C {ipin.sym} -300 320 0 0 {name=p9 lab=VCM}
C {ipin.sym} -300 360 0 0 {name=p10 lab=SW_OA}
C {ipin.sym} -300 400 0 0 {name=p11 lab=SW_OAB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MT L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=16}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=VTOP}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {16 VBP units, 400 nA shared by both inverters} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MF L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=VFOOT}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=VCMFB}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VSS}
T {CMFB foot, short L keeps its gate pole well above the loop UGF} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPA L=1.5 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=GA}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=VTOP}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VTOP}
T {inverter PMOS, weak inversion; W/L near 21 keeps VSD = VSG above 0.18 V at ff 70 C, and L = 1.5 sets the gain near 35 dB with the NMOS} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 0 0 0 {name=MNA L=0.6 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=GA}
C {lab_pin.sym} 1480 30 0 1 {name=l15 lab=VFOOT}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=VSS}
T {inverter NMOS, LVT for its flicker noise, about a fifth of the standard NMOS per area; 19 um2 of gate, short L sets the gain} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 0 0 0 {name=MPB L=1.5 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1900 30 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=GB}
C {lab_pin.sym} 1900 -30 0 1 {name=l19 lab=VTOP}
C {lab_pin.sym} 1900 0 0 1 {name=l20 lab=VTOP}
T {inverter PMOS, weak inversion; W/L near 21 keeps VSD = VSG above 0.18 V at ff 70 C, and L = 1.5 sets the gain near 35 dB with the NMOS} 1820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 0 0 0 {name=MNB L=0.6 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -30 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=GB}
C {lab_pin.sym} 2320 30 0 1 {name=l23 lab=VFOOT}
C {lab_pin.sym} 2320 0 0 1 {name=l24 lab=VSS}
T {inverter NMOS, LVT for its flicker noise, about a fifth of the standard NMOS per area; 19 um2 of gate, short L sets the gain} 2240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 260 0 0 {name=CA W=31.4 L=31.4 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 230 0 1 {name=l25 lab=IN}
C {lab_pin.sym} 200 290 0 1 {name=l26 lab=GA}
T {8 pF input coupling, four 2 pF units; about 0.5 pF of inverter input, Miller included, loses 0.5 dB} 140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=MRA1 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 640 290 0 1 {name=l27 lab=GA}
C {lab_pin.sym} 600 260 0 0 {name=l28 lab=GA}
C {lab_pin.sym} 640 230 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 640 260 0 1 {name=l30 lab=OUTN}
T {servo pseudo-resistor half, corner under 20 Hz at ff 70 C} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MRA2 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 290 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 1020 260 0 0 {name=l32 lab=OUTN}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=GA}
C {lab_pin.sym} 1060 260 0 1 {name=l34 lab=OUTN}
T {servo pseudo-resistor half, antiparallel} 980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=MSAN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 230 0 1 {name=l35 lab=GA}
C {lab_pin.sym} 1440 260 0 0 {name=l36 lab=SW_OA}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 1480 260 0 1 {name=l38 lab=VSS}
T {minimum settle switch, matched on both sides} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 260 0 0 {name=MSAP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 290 0 1 {name=l39 lab=GA}
C {lab_pin.sym} 1860 260 0 0 {name=l40 lab=SW_OAB}
C {lab_pin.sym} 1900 230 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 1900 260 0 1 {name=l42 lab=VDD}
T {minimum settle switch, cancels part of the NMOS charge} 1820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 260 0 0 {name=CB W=31.4 L=31.4 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 230 0 1 {name=l43 lab=REF}
C {lab_pin.sym} 2300 290 0 1 {name=l44 lab=GB}
T {8 pF input coupling, four 2 pF units; about 0.5 pF of inverter input, Miller included, loses 0.5 dB} 2240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MRB1 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 220 550 0 1 {name=l45 lab=GB}
C {lab_pin.sym} 180 520 0 0 {name=l46 lab=GB}
C {lab_pin.sym} 220 490 0 1 {name=l47 lab=OUTP}
C {lab_pin.sym} 220 520 0 1 {name=l48 lab=OUTP}
T {servo pseudo-resistor half, corner under 20 Hz at ff 70 C} 140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=MRB2 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 640 550 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 600 520 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 640 490 0 1 {name=l51 lab=GB}
C {lab_pin.sym} 640 520 0 1 {name=l52 lab=OUTP}
T {servo pseudo-resistor half, antiparallel} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MSBN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 490 0 1 {name=l53 lab=GB}
C {lab_pin.sym} 1020 520 0 0 {name=l54 lab=SW_OA}
C {lab_pin.sym} 1060 550 0 1 {name=l55 lab=OUTP}
C {lab_pin.sym} 1060 520 0 1 {name=l56 lab=VSS}
T {minimum settle switch, matched on both sides} 980 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 520 0 0 {name=MSBP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 550 0 1 {name=l57 lab=GB}
C {lab_pin.sym} 1440 520 0 0 {name=l58 lab=SW_OAB}
C {lab_pin.sym} 1480 490 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 1480 520 0 1 {name=l60 lab=VDD}
T {minimum settle switch, cancels part of the NMOS charge} 1400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 520 0 0 {name=MTC L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=2}
C {lab_pin.sym} 1900 550 0 1 {name=l61 lab=VTC}
C {lab_pin.sym} 1860 520 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1900 490 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1900 520 0 1 {name=l64 lab=VDD}
T {2 VBP units, 50 nA CMFB tail} 1820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 520 0 0 {name=MC1 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2320 550 0 1 {name=l65 lab=VX}
C {lab_pin.sym} 2280 520 0 0 {name=l66 lab=OUTP}
C {lab_pin.sym} 2320 490 0 1 {name=l67 lab=VTC}
C {lab_pin.sym} 2320 520 0 1 {name=l68 lab=VTC}
T {CM sense, OUTP} 2240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 780 0 0 {name=MC2 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 220 810 0 1 {name=l69 lab=VX}
C {lab_pin.sym} 180 780 0 0 {name=l70 lab=OUTN}
C {lab_pin.sym} 220 750 0 1 {name=l71 lab=VTC}
C {lab_pin.sym} 220 780 0 1 {name=l72 lab=VTC}
T {CM sense, OUTN} 140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 780 0 0 {name=MC3 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 640 810 0 1 {name=l73 lab=VCMFB}
C {lab_pin.sym} 600 780 0 0 {name=l74 lab=VCM}
C {lab_pin.sym} 640 750 0 1 {name=l75 lab=VTC}
C {lab_pin.sym} 640 780 0 1 {name=l76 lab=VTC}
T {CM reference side} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MC4 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1060 810 0 1 {name=l77 lab=VCMFB}
C {lab_pin.sym} 1020 780 0 0 {name=l78 lab=VCM}
C {lab_pin.sym} 1060 750 0 1 {name=l79 lab=VTC}
C {lab_pin.sym} 1060 780 0 1 {name=l80 lab=VTC}
T {CM reference side} 980 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 780 0 0 {name=MDX L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 750 0 1 {name=l81 lab=VX}
C {lab_pin.sym} 1440 780 0 0 {name=l82 lab=VX}
C {lab_pin.sym} 1480 810 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1480 780 0 1 {name=l84 lab=VSS}
T {diode load, matches MDY} 1400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 780 0 0 {name=MDY L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 750 0 1 {name=l85 lab=VCMFB}
C {lab_pin.sym} 1860 780 0 0 {name=l86 lab=VCMFB}
C {lab_pin.sym} 1900 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1900 780 0 1 {name=l88 lab=VSS}
T {diode load, sets the foot gate} 1820 830 0 0 0.2 0.2 {}
C {capa.sym} 2300 780 0 0 {name=Cw_GA m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 750 0 1 {name=l89 lab=GA}
C {lab_pin.sym} 2300 810 0 1 {name=l90 lab=VSS}
T {wire-load estimate} 2240 830 0 0 0.2 0.2 {}
C {capa.sym} 200 1040 0 0 {name=Cw_GB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1010 0 1 {name=l91 lab=GB}
C {lab_pin.sym} 200 1070 0 1 {name=l92 lab=VSS}
T {wire-load estimate} 140 1090 0 0 0.2 0.2 {}
C {capa.sym} 620 1040 0 0 {name=Cw_OUTP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 1010 0 1 {name=l93 lab=OUTP}
C {lab_pin.sym} 620 1070 0 1 {name=l94 lab=VSS}
T {wire-load estimate} 560 1090 0 0 0.2 0.2 {}
C {capa.sym} 1040 1040 0 0 {name=Cw_OUTN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1010 0 1 {name=l95 lab=OUTN}
C {lab_pin.sym} 1040 1070 0 1 {name=l96 lab=VSS}
T {wire-load estimate} 980 1090 0 0 0.2 0.2 {}
C {capa.sym} 1460 1040 0 0 {name=Cw_VCMFB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 1010 0 1 {name=l97 lab=VCMFB}
C {lab_pin.sym} 1460 1070 0 1 {name=l98 lab=VSS}
T {wire-load estimate} 1400 1090 0 0 0.2 0.2 {}
