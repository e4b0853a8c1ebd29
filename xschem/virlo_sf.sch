v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=MEMS}
C {opin.sym} -300 120 0 0 {name=p4 lab=SFOUT}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VBP}
C {ipin.sym} -300 200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 240 0 0 {name=p7 lab=VB_SF}
C {ipin.sym} -300 280 0 0 {name=p8 lab=SW_SF}
C {ipin.sym} -300 320 0 0 {name=p9 lab=NP}
C {ipin.sym} -300 360 0 0 {name=p10 lab=NPB}
C {ipin.sym} -300 400 0 0 {name=p11 lab=SW_SFB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MF L=0.5 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=MEMS}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=SFOUT}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=SFOUT}
T {follower, LVT for headroom; W = 160 for gm/I near the weak-inversion limit and 80 um2 against flicker noise, L = 0.5 for the lowest channel noise of the LVT bins; overlap adds about 3 fF on MEMS} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MR1 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 640 30 0 1 {name=l5 lab=RS1}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VDD}
T {reference stack, long L for low gm/I} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MR2 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=RS2}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=RS1}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VDD}
T {reference stack, long L for low gm/I} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=MR3 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 30 0 1 {name=l13 lab=RS3}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 1480 -30 0 1 {name=l15 lab=RS2}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=VDD}
T {reference stack, long L for low gm/I} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=MR4 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 30 0 1 {name=l17 lab=VREF}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 1900 -30 0 1 {name=l19 lab=RS3}
C {lab_pin.sym} 1900 0 0 1 {name=l20 lab=VDD}
T {reference stack, long L for low gm/I} 1820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MNB L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -30 0 1 {name=l21 lab=VREF}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 2320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2320 0 0 1 {name=l24 lab=VSS}
T {one VBN unit, 25 nA reference} 2240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MLP1 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=LS1}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=VREF_F}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 260 0 1 {name=l28 lab=VDD}
T {low-power source, 4x reference stack for 100 nA} 140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=MLP2 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=LS2}
C {lab_pin.sym} 600 260 0 0 {name=l30 lab=VREF_F}
C {lab_pin.sym} 640 230 0 1 {name=l31 lab=LS1}
C {lab_pin.sym} 640 260 0 1 {name=l32 lab=VDD}
T {low-power source, 4x reference stack for 100 nA} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MLP3 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=LS3}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=VREF_F}
C {lab_pin.sym} 1060 230 0 1 {name=l35 lab=LS2}
C {lab_pin.sym} 1060 260 0 1 {name=l36 lab=VDD}
T {low-power source, 4x reference stack for 100 nA} 980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=MLP4 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=SFOUT}
C {lab_pin.sym} 1440 260 0 0 {name=l38 lab=VREF_F}
C {lab_pin.sym} 1480 230 0 1 {name=l39 lab=LS3}
C {lab_pin.sym} 1480 260 0 1 {name=l40 lab=VDD}
T {low-power source, 4x reference stack for 100 nA} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 260 0 0 {name=MRF1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 290 0 1 {name=l41 lab=VREF_F}
C {lab_pin.sym} 1860 260 0 0 {name=l42 lab=VREF_F}
C {lab_pin.sym} 1900 230 0 1 {name=l43 lab=VREF}
C {lab_pin.sym} 1900 260 0 1 {name=l44 lab=VREF}
T {pseudo-resistor half, filters reference noise off the source gate} 1820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 260 0 0 {name=MRF2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 290 0 1 {name=l45 lab=VREF}
C {lab_pin.sym} 2280 260 0 0 {name=l46 lab=VREF}
C {lab_pin.sym} 2320 230 0 1 {name=l47 lab=VREF_F}
C {lab_pin.sym} 2320 260 0 1 {name=l48 lab=VREF}
T {pseudo-resistor half, antiparallel to MRF1} 2240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=CF W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 490 0 1 {name=l49 lab=VREF_F}
C {lab_pin.sym} 200 550 0 1 {name=l50 lab=VDD}
T {filter cap to VDD, 1 pF} 140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 520 0 0 {name=MSF L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 640 550 0 1 {name=l51 lab=VREF_F}
C {lab_pin.sym} 600 520 0 0 {name=l52 lab=SW_SFB}
C {lab_pin.sym} 640 490 0 1 {name=l53 lab=VREF}
C {lab_pin.sym} 640 520 0 1 {name=l54 lab=VREF}
T {shorts the filter during settle, PMOS in the VREF well so that no junction leaks off VREF_F and the source current holds still} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MNP L=2 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 550 0 1 {name=l55 lab=SFOUT}
C {lab_pin.sym} 1020 520 0 0 {name=l56 lab=VNP}
C {lab_pin.sym} 1060 490 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1060 520 0 1 {name=l58 lab=VDD}
T {normal-mode source, about 4.9 uA at VREF} 980 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 520 0 0 {name=MNS L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 550 0 1 {name=l59 lab=VNP}
C {lab_pin.sym} 1440 520 0 0 {name=l60 lab=NPB}
C {lab_pin.sym} 1480 490 0 1 {name=l61 lab=VREF}
C {lab_pin.sym} 1480 520 0 1 {name=l62 lab=VDD}
T {minimum switch, VNP to VREF in normal mode} 1400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 520 0 0 {name=MNU L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 550 0 1 {name=l63 lab=VNP}
C {lab_pin.sym} 1860 520 0 0 {name=l64 lab=NP}
C {lab_pin.sym} 1900 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1900 520 0 1 {name=l66 lab=VDD}
T {minimum switch, parks VNP at VDD when asleep} 1820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 520 0 0 {name=MRB1 L=2 W=0.5 nf=1 ad=0.0725 as=0.145 pd=0.79 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 550 0 1 {name=l67 lab=MEMS}
C {lab_pin.sym} 2280 520 0 0 {name=l68 lab=MEMS}
C {lab_pin.sym} 2320 490 0 1 {name=l69 lab=VB_SF}
C {lab_pin.sym} 2320 520 0 1 {name=l70 lab=VB_SF}
T {pseudo-resistor half, PMOS diode in the VB_SF well} 2240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MRB2 L=2 W=0.5 nf=1 ad=0.145 as=0.0725 pd=1.58 ps=0.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 220 810 0 1 {name=l71 lab=VB_SF}
C {lab_pin.sym} 180 780 0 0 {name=l72 lab=VB_SF}
C {lab_pin.sym} 220 750 0 1 {name=l73 lab=MEMS}
C {lab_pin.sym} 220 780 0 1 {name=l74 lab=VB_SF}
T {pseudo-resistor half, antiparallel to MRB1, shares its MEMS diffusion, which sets the MEMS-node corner} 140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 780 0 0 {name=MSW L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 640 810 0 1 {name=l75 lab=MEMS}
C {lab_pin.sym} 600 780 0 0 {name=l76 lab=SW_SFB}
C {lab_pin.sym} 640 750 0 1 {name=l77 lab=VB_SF}
C {lab_pin.sym} 640 780 0 1 {name=l78 lab=VB_SF}
T {PMOS in the VB_SF well, so its junction on MEMS sits at zero bias and leaks nothing; an NMOS here pulled MEMS 180 mV below VB_SF} 560 830 0 0 0.2 0.2 {}
C {capa.sym} 1040 780 0 0 {name=Cw_MEMS m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 750 0 1 {name=l79 lab=MEMS}
C {lab_pin.sym} 1040 810 0 1 {name=l80 lab=VSS}
T {wire-load estimate} 980 830 0 0 0.2 0.2 {}
C {capa.sym} 1460 780 0 0 {name=Cw_SFOUT m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 750 0 1 {name=l81 lab=SFOUT}
C {lab_pin.sym} 1460 810 0 1 {name=l82 lab=VSS}
T {wire-load estimate} 1400 830 0 0 0.2 0.2 {}
C {capa.sym} 1880 780 0 0 {name=Cw_VREF_F m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1880 750 0 1 {name=l83 lab=VREF_F}
C {lab_pin.sym} 1880 810 0 1 {name=l84 lab=VSS}
T {wire-load estimate} 1820 830 0 0 0.2 0.2 {}
