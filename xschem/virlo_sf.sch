v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE AND FILTER} -880 -700 0 0 0.3 0.3 {}
T {SOURCES} 300 -700 0 0 0.3 0.3 {}
T {FOLLOWER} 300 -20 0 0 0.3 0.3 {}
T {MEMS BIAS} -1100 10 0 0 0.3 0.3 {}
T {WIRE LOADS} -1100 500 0 0 0.3 0.3 {}
T {not connected in this cell} -1060 -848 0 0 0.2 0.2 {}
T {not connected in this cell} -1060 -808 0 0 0.2 0.2 {}
T {not connected in this cell} -1060 -768 0 0 0.2 0.2 {}
C {iopin.sym} -1100 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1100 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1100 60 0 0 {name=p3 lab=MEMS}
C {opin.sym} 1100 -60 0 0 {name=p4 lab=SFOUT}
C {ipin.sym} -1100 -840 0 0 {name=p5 lab=VBP}
C {ipin.sym} -1040 -40 0 0 {name=p6 lab=VBN}
C {ipin.sym} -1100 300 0 0 {name=p7 lab=VB_SF}
C {ipin.sym} -1100 -800 0 0 {name=p8 lab=SW_SF}
C {ipin.sym} -1100 -760 0 0 {name=p9 lab=NP}
C {ipin.sym} -1100 -720 0 0 {name=p10 lab=NPB}
C {ipin.sym} -1100 -680 0 0 {name=p11 lab=SW_SFB}
N -1100 -600 960 -600 {lab=VDD}
N -1100 400 400 400 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} -920 -560 0 0 {name=MR1 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -920 -490 0 0 {name=MR2 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -920 -420 0 0 {name=MR3 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -920 -350 0 0 {name=MR4 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -920 -280 0 0 {name=MR5 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -920 -210 0 0 {name=MR6 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -900 -590 -900 -600 {lab=VDD}
N -900 -530 -900 -520 {lab=RS1}
N -900 -460 -900 -450 {lab=RS2}
N -900 -390 -900 -380 {lab=RS3}
N -900 -320 -900 -310 {lab=RS4}
N -900 -250 -900 -240 {lab=RS5}
N -900 -180 -900 -100 {lab=VREF}
N -900 -100 -900 -70 {lab=VREF}
C {lab_wire.sym} -900 -525 0 0 {name=l1 lab=RS1}
C {lab_wire.sym} -900 -455 0 0 {name=l2 lab=RS2}
C {lab_wire.sym} -900 -385 0 0 {name=l3 lab=RS3}
C {lab_wire.sym} -900 -315 0 0 {name=l4 lab=RS4}
C {lab_wire.sym} -900 -245 0 0 {name=l5 lab=RS5}
N -940 -560 -980 -560 {lab=VREF}
N -940 -490 -980 -490 {lab=VREF}
N -940 -420 -980 -420 {lab=VREF}
N -940 -350 -980 -350 {lab=VREF}
N -940 -280 -980 -280 {lab=VREF}
N -940 -210 -980 -210 {lab=VREF}
N -980 -560 -980 -100 {lab=VREF}
N -980 -100 -900 -100 {lab=VREF}
C {lab_pin.sym} -900 -560 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -900 -490 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -900 -420 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -900 -350 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -900 -280 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} -900 -210 0 1 {name=l52 lab=VDD}
T {MR1 to MR6: reference stack;
six levels of L = 16 put VREF
near 0.28 V at ss, which gives
the source stack the largest
overdrive, and so the lowest
noise current, that MNB allows} -1000 -480 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -920 -40 0 0 {name=MNB L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -1040 -40 -940 -40 {lab=VBN}
N -900 -10 -900 10 {lab=VSS}
C {lab_pin.sym} -900 10 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -900 -40 0 1 {name=l9 lab=VSS}
T {one VBN unit, 25 nA reference} -870 20 0 0 0.2 0.2 {}

N -900 -100 60 -100 {lab=VREF}
N -640 -320 300 -320 {lab=VREF_F}
C {lab_wire.sym} -760 -100 0 0 {name=l10 lab=VREF}
C {lab_wire.sym} -480 -320 0 0 {name=l11 lab=VREF_F}
C {sky130_fd_pr/pfet_01v8.sym} -620 -220 2 1 {name=MRF1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -600 -250 -600 -320 {lab=VREF_F}
N -600 -190 -600 -100 {lab=VREF}
N -640 -220 -640 -320 {lab=VREF_F}
C {lab_pin.sym} -600 -220 0 1 {name=l12 lab=VREF}
T {pseudo-resistor half, filters
reference noise off the
source gate} -570 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -220 0 0 {name=MRF2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -340 -250 -340 -320 {lab=VREF_F}
N -340 -190 -340 -100 {lab=VREF}
N -380 -220 -380 -100 {lab=VREF}
C {lab_pin.sym} -340 -220 0 1 {name=l13 lab=VREF}
T {pseudo-resistor half,
antiparallel to MRF1} -310 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -470 2 1 {name=CF W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -120 -440 -120 -320 {lab=VREF_F}
N -120 -500 -120 -600 {lab=VDD}
T {filter cap to VDD, 1 pF} -100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -220 2 1 {name=MSF L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 60 -250 60 -320 {lab=VREF_F}
N 60 -190 60 -100 {lab=VREF}
C {lab_pin.sym} 20 -220 0 0 {name=l14 lab=SW_SFB}
C {lab_pin.sym} 60 -220 0 1 {name=l15 lab=VREF}
T {shorts the filter during settle,
PMOS in the VREF well so that no
junction leaks off VREF_F and the
source current holds still} 90 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 380 -560 0 0 {name=MLP1[4:0] L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 380 -490 0 0 {name=MLP2[4:0] L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 380 -420 0 0 {name=MLP3[4:0] L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 380 -350 0 0 {name=MLP4[4:0] L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 380 -280 0 0 {name=MLP5[4:0] L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 400 -590 400 -600 {lab=VDD}
N 400 -530 400 -520 {lab=LS1}
N 400 -460 400 -450 {lab=LS2}
N 400 -390 400 -380 {lab=LS3}
N 400 -320 400 -310 {lab=LS4}
N 400 -250 400 -60 {lab=SFOUT}
C {lab_wire.sym} 400 -525 0 0 {name=l16 lab=LS1}
C {lab_wire.sym} 400 -455 0 0 {name=l17 lab=LS2}
C {lab_wire.sym} 400 -385 0 0 {name=l18 lab=LS3}
C {lab_wire.sym} 400 -315 0 0 {name=l53 lab=LS4}
N 360 -560 300 -560 {lab=VREF_F}
N 360 -490 300 -490 {lab=VREF_F}
N 360 -420 300 -420 {lab=VREF_F}
N 360 -350 300 -350 {lab=VREF_F}
N 360 -280 300 -280 {lab=VREF_F}
N 300 -560 300 -280 {lab=VREF_F}
C {lab_pin.sym} 400 -560 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 400 -490 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 400 -420 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 400 -350 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 400 -280 0 1 {name=l54 lab=VDD}
T {low-power source, five units
a level and five levels against
the six-level reference, 150 nA;
the follower's thermal noise
falls with its current} 430 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -500 0 0 {name=MNE L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 960 -530 960 -600 {lab=VDD}
N 960 -470 960 -400 {lab=NS}
C {lab_pin.sym} 920 -500 0 0 {name=l23 lab=NPB}
C {lab_pin.sym} 960 -500 0 1 {name=l24 lab=VDD}
C {lab_wire.sym} 960 -435 0 1 {name=l25 lab=NS}
T {mode switch at the source; L = 0.5
keeps its leakage into SFOUT near
3 nA at ff 70 C, W = 4 drops about
15 mV at 5 uA. A switch on MNP's gate
could not pass VREF (0.35 V) at ss} 990 -545 0 0 0.2 0.2 {}
N 720 -370 920 -370 {lab=VREF}
N 720 -370 720 -160 {lab=VREF}
C {lab_pin.sym} 720 -160 0 1 {name=l26 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 940 -370 0 0 {name=MNP L=2 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 960 -340 960 -60 {lab=SFOUT}
C {lab_pin.sym} 960 -370 0 1 {name=l29 lab=VDD}
T {normal-mode source, about
4.9 uA at VREF; gate held
on the reference in both modes} 990 -330 0 0 0.2 0.2 {}
N 400 -60 960 -60 {lab=SFOUT}
N 960 -60 1100 -60 {lab=SFOUT}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 60 0 0 {name=MF L=0.5 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 400 -60 400 30 {lab=SFOUT}
N 400 90 400 400 {lab=VSS}
N -1100 60 360 60 {lab=MEMS}
C {lab_pin.sym} 400 60 0 1 {name=l30 lab=SFOUT}
T {follower, LVT for headroom; W = 160
for gm/I near the weak-inversion limit
and 80 um2 against flicker noise,
L = 0.5 for the lowest channel noise
of the LVT bins; overlap adds about
3 fF on MEMS} 430 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -720 180 2 1 {name=MRB1 L=2 W=0.5 nf=1 ad=0.0725 as=0.145 pd=0.79 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -700 150 -700 60 {lab=MEMS}
N -700 210 -700 300 {lab=VB_SF}
N -740 180 -740 60 {lab=MEMS}
C {lab_pin.sym} -700 180 0 1 {name=l31 lab=VB_SF}
T {pseudo-resistor half, PMOS
diode in the VB_SF well} -670 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -470 180 0 0 {name=MRB2 L=2 W=0.5 nf=1 ad=0.145 as=0.0725 pd=1.58 ps=0.79 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -450 150 -450 60 {lab=MEMS}
N -450 210 -450 300 {lab=VB_SF}
N -490 180 -490 300 {lab=VB_SF}
C {lab_pin.sym} -450 180 0 1 {name=l32 lab=VB_SF}
T {pseudo-resistor half,
antiparallel to MRB1, shares
its MEMS diffusion, which
sets the MEMS-node corner} -420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 180 2 1 {name=MSW L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N -200 150 -200 60 {lab=MEMS}
N -200 210 -200 300 {lab=VB_SF}
C {lab_pin.sym} -240 180 0 0 {name=l33 lab=SW_SFB}
C {lab_pin.sym} -200 180 0 1 {name=l34 lab=VB_SF}
T {PMOS in the VB_SF well, so its junction
on MEMS sits at zero bias and leaks
nothing; an NMOS here pulled MEMS
180 mV below VB_SF} -170 220 0 0 0.2 0.2 {}
N -1100 300 -200 300 {lab=VB_SF}

T {wire-load estimates} -1100 540 0 0 0.2 0.2 {}
C {capa.sym} -1060 640 0 0 {name=Cw_MEMS m=1 value=2f footprint=1206 device="ceramic capacitor"}
N -1060 610 -1060 580 {lab=MEMS}
N -1060 670 -1060 700 {lab=VSS}
C {lab_pin.sym} -1060 580 0 1 {name=l35 lab=MEMS}
C {lab_pin.sym} -1060 700 0 1 {name=l36 lab=VSS}
C {capa.sym} -900 640 0 0 {name=Cw_SFOUT m=1 value=10f footprint=1206 device="ceramic capacitor"}
N -900 610 -900 580 {lab=SFOUT}
N -900 670 -900 700 {lab=VSS}
C {lab_pin.sym} -900 580 0 1 {name=l37 lab=SFOUT}
C {lab_pin.sym} -900 700 0 1 {name=l38 lab=VSS}
C {capa.sym} -740 640 0 0 {name=Cw_VREF_F m=1 value=2f footprint=1206 device="ceramic capacitor"}
N -740 610 -740 580 {lab=VREF_F}
N -740 670 -740 700 {lab=VSS}
C {lab_pin.sym} -740 580 0 1 {name=l39 lab=VREF_F}
C {lab_pin.sym} -740 700 0 1 {name=l40 lab=VSS}
