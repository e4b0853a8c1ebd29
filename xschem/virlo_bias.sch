v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=SETTLE_SF}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=SETTLE_OA}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=SETTLE_AMP2}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=NORMAL}
C {opin.sym} -400 -440 0 0 {name=p9 lab=VBP}
C {opin.sym} -400 -420 0 0 {name=p10 lab=VBN}
C {opin.sym} -400 -400 0 0 {name=p11 lab=VCM}
C {opin.sym} -400 -380 0 0 {name=p12 lab=VB_SF}
C {opin.sym} -400 -360 0 0 {name=p13 lab=BIAS_OK}
C {opin.sym} -400 -340 0 0 {name=p14 lab=SW_SF}
C {opin.sym} -400 -320 0 0 {name=p15 lab=SW_SFB}
C {opin.sym} -400 -300 0 0 {name=p16 lab=SW_OA}
C {opin.sym} -400 -280 0 0 {name=p17 lab=SW_OAB}
C {opin.sym} -400 -260 0 0 {name=p18 lab=SW_AMP2}
C {opin.sym} -400 -240 0 0 {name=p19 lab=SW_AMP2B}
C {opin.sym} -400 -220 0 0 {name=p20 lab=NP}
C {opin.sym} -400 -200 0 0 {name=p21 lab=NPB}
T {ENABLE} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MENP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -630 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l23 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -600 0 0 {name=l24 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -600 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {slow inverter, L=0.5 keeps leakage low} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MENN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the EN inverter, minimum width} -60 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -530 0 1 {name=l26 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -470 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -500 0 0 {name=l28 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -500 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {IBIAS DIODE AND PMOS REFERENCE} 400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MSI L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -630 0 1 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 -570 0 1 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 -600 0 0 {name=l32 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 -600 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {series switch, opens IBIAS when disabled} 460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MDN L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} 420 -480 0 1 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -420 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -450 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -450 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {IBIAS diode, 4 units of 25 nA} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MPDN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -330 0 1 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 -300 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {holds VBN low when disabled} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MSN L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} 820 -480 0 1 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -420 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -450 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 -450 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {100 nA copy into the PMOS diode} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=MDP L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=4}
C {lab_pin.sym} 820 -630 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -570 0 1 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 -600 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -600 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {PMOS diode, 4 units; lvt for headroom at 1.62 V} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPUP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -330 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 -300 0 0 {name=l52 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 -300 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {holds VBP high when disabled} 860 -310 0 0 0.2 0.2 {}
C {capa.sym} 1000 -450 0 0 {name=Cw_VBP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 -480 0 1 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1000 -420 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {wire-load estimate, VBP spans the macro} 1040 -460 0 0 0.2 0.2 {}
C {capa.sym} 600 -450 0 0 {name=Cw_VBN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -480 0 1 {name=l56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 -420 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {wire-load estimate, VBN spans the macro} 640 -460 0 0 0.2 0.2 {}
T {MEMS BIAS} 1200 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MVS L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -630 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -570 0 1 {name=l59 sig_type=std_logic lab=VB_SF}
C {lab_pin.sym} 1180 -600 0 0 {name=l60 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 -600 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {one unit, 25 nA} 1260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=MVD L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -480 0 1 {name=l62 sig_type=std_logic lab=VB_SF}
C {lab_pin.sym} 1220 -420 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -450 0 0 {name=l64 sig_type=std_logic lab=VB_SF}
C {lab_pin.sym} 1220 -450 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {NMOS Vgs, about 0.55 V at tt} 1260 -460 0 0 0.2 0.2 {}
C {capa.sym} 1400 -450 0 0 {name=Cw_VB_SF m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -480 0 1 {name=l66 sig_type=std_logic lab=VB_SF}
C {lab_pin.sym} 1400 -420 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1440 -460 0 0 0.2 0.2 {}
T {COMMON-MODE REFERENCE} 1600 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MC1 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -630 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -570 0 1 {name=l69 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1580 -600 0 0 {name=l70 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1620 -600 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {four equal diodes give VDD/2; own wells, bulk at source} 1660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -450 0 0 {name=MC2 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {second diode of the string, same size as MC1} 1540 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -480 0 1 {name=l72 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1620 -420 0 1 {name=l73 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 -450 0 0 {name=l74 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 -450 0 1 {name=l75 sig_type=std_logic lab=C1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MC3 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {third diode of the string, same size as MC1} 1540 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -330 0 1 {name=l76 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 -270 0 1 {name=l77 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1580 -300 0 0 {name=l78 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1620 -300 0 1 {name=l79 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -150 0 0 {name=MC4 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -180 0 1 {name=l80 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1620 -120 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -150 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -150 0 1 {name=l83 sig_type=std_logic lab=C3}
T {long L keeps the string current at a few nA} 1660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -450 0 0 {name=CCD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1850 -480 0 1 {name=l84 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1850 -420 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {VCM decoupling, about 0.8 pF} 1890 -460 0 0 0.2 0.2 {}
T {BIAS GOOD DETECTOR} 2200 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -600 0 0 {name=MOKP L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -630 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -570 0 1 {name=l87 sig_type=std_logic lab=OKX}
C {lab_pin.sym} 2180 -600 0 0 {name=l88 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2220 -600 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {25 nA pulls OKX up once VBP is valid} 2260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -450 0 0 {name=MOKN L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -480 0 1 {name=l90 sig_type=std_logic lab=OKX}
C {lab_pin.sym} 2220 -420 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -450 0 0 {name=l92 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2220 -450 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {about 12 nA against it, so OKX rises only with both mirrors alive} 2260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MOKR L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -330 0 1 {name=l94 sig_type=std_logic lab=OKX}
C {lab_pin.sym} 2220 -270 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -300 0 0 {name=l96 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 -300 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {clears OKX while disabled} 2260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 -450 0 0 {name=COKC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2450 -480 0 1 {name=l98 sig_type=std_logic lab=OKX}
C {lab_pin.sym} 2450 -420 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {about 0.2 pF, delays BIAS_OK by some 15 us} 2490 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MOI1P L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {first buffer, L = 0.5 limits the crowbar current while OKX rises slowly} 2140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -130 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -70 0 1 {name=l101 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 2180 -100 0 0 {name=l102 sig_type=std_logic lab=OKX}
C {lab_pin.sym} 2220 -100 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MOI1N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the first buffer, L = 0.5 as its PMOS} 2140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -30 0 1 {name=l104 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 2220 30 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l106 sig_type=std_logic lab=OKX}
C {lab_pin.sym} 2220 0 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 150 0 0 {name=MOI2P L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {second buffer, restores BIAS_OK to the rails} 2140 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 120 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 180 0 1 {name=l109 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 2180 150 0 0 {name=l110 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 2220 150 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=MOI2N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the second buffer} 2140 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 220 0 1 {name=l112 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 2220 280 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 250 0 0 {name=l114 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 2220 250 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {SWITCH AND MODE DRIVERS} 0 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MD0AP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 370 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l117 sig_type=std_logic lab=SW_SFB}
C {lab_pin.sym} -20 400 0 0 {name=l118 sig_type=std_logic lab=SETTLE_SF}
C {lab_pin.sym} 20 400 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {L=0.5 slows edges and cuts leakage} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MD0AN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the first driver inverter, L = 0.5 as its PMOS} -60 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l120 sig_type=std_logic lab=SW_SFB}
C {lab_pin.sym} 20 530 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l122 sig_type=std_logic lab=SETTLE_SF}
C {lab_pin.sym} 20 500 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MD0BP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {second inverter gives the true switch drive, same size as the first} -60 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 620 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 680 0 1 {name=l125 sig_type=std_logic lab=SW_SF}
C {lab_pin.sym} -20 650 0 0 {name=l126 sig_type=std_logic lab=SW_SFB}
C {lab_pin.sym} 20 650 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MD0BN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the second inverter} -60 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 720 0 1 {name=l128 sig_type=std_logic lab=SW_SF}
C {lab_pin.sym} 20 780 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 750 0 0 {name=l130 sig_type=std_logic lab=SW_SFB}
C {lab_pin.sym} 20 750 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MD1AP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {first driver inverter, L = 0.5 slows edges and cuts leakage} 340 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 430 0 1 {name=l133 sig_type=std_logic lab=SW_OAB}
C {lab_pin.sym} 380 400 0 0 {name=l134 sig_type=std_logic lab=SETTLE_OA}
C {lab_pin.sym} 420 400 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MD1AN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the first driver inverter, L = 0.5 as its PMOS} 340 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 470 0 1 {name=l136 sig_type=std_logic lab=SW_OAB}
C {lab_pin.sym} 420 530 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l138 sig_type=std_logic lab=SETTLE_OA}
C {lab_pin.sym} 420 500 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MD1BP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {second inverter gives the true switch drive, same size as the first} 340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 620 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 680 0 1 {name=l141 sig_type=std_logic lab=SW_OA}
C {lab_pin.sym} 380 650 0 0 {name=l142 sig_type=std_logic lab=SW_OAB}
C {lab_pin.sym} 420 650 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MD1BN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the second inverter} 340 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 720 0 1 {name=l144 sig_type=std_logic lab=SW_OA}
C {lab_pin.sym} 420 780 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 750 0 0 {name=l146 sig_type=std_logic lab=SW_OAB}
C {lab_pin.sym} 420 750 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MD2AP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {first driver inverter, L = 0.5 slows edges and cuts leakage} 740 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 430 0 1 {name=l149 sig_type=std_logic lab=SW_AMP2B}
C {lab_pin.sym} 780 400 0 0 {name=l150 sig_type=std_logic lab=SETTLE_AMP2}
C {lab_pin.sym} 820 400 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MD2AN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the first driver inverter, L = 0.5 as its PMOS} 740 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 470 0 1 {name=l152 sig_type=std_logic lab=SW_AMP2B}
C {lab_pin.sym} 820 530 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 500 0 0 {name=l154 sig_type=std_logic lab=SETTLE_AMP2}
C {lab_pin.sym} 820 500 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=MD2BP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {second inverter gives the true switch drive, same size as the first} 740 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 620 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 680 0 1 {name=l157 sig_type=std_logic lab=SW_AMP2}
C {lab_pin.sym} 780 650 0 0 {name=l158 sig_type=std_logic lab=SW_AMP2B}
C {lab_pin.sym} 820 650 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MD2BN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the second inverter} 740 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 720 0 1 {name=l160 sig_type=std_logic lab=SW_AMP2}
C {lab_pin.sym} 820 780 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 750 0 0 {name=l162 sig_type=std_logic lab=SW_AMP2B}
C {lab_pin.sym} 820 750 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MD3AP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {first driver inverter, L = 0.5 slows edges and cuts leakage} 1140 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 430 0 1 {name=l165 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 1180 400 0 0 {name=l166 sig_type=std_logic lab=NORMAL}
C {lab_pin.sym} 1220 400 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MD3AN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the first driver inverter, L = 0.5 as its PMOS} 1140 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 470 0 1 {name=l168 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 1220 530 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l170 sig_type=std_logic lab=NORMAL}
C {lab_pin.sym} 1220 500 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=MD3BP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {second inverter gives the true switch drive, same size as the first} 1140 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 620 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 680 0 1 {name=l173 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1180 650 0 0 {name=l174 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 1220 650 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MD3BN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS half of the second inverter} 1140 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 720 0 1 {name=l176 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1220 780 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 750 0 0 {name=l178 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 1220 750 0 1 {name=l179 sig_type=std_logic lab=VSS}
