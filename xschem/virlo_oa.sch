v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 700 0 1 {name=p2 lab=VSS}
C {ipin.sym} 600 -50 0 0 {name=p3 lab=IN}
C {ipin.sym} 2200 -50 2 0 {name=p4 lab=REF}
C {opin.sym} 2780 -160 0 0 {name=p5 lab=OUTP}
C {opin.sym} 2780 -120 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 2700 -560 0 0 {name=p7 lab=VBP}
C {ipin.sym} 2700 -520 0 0 {name=p8 lab=VBN}
C {ipin.sym} 2700 -480 0 0 {name=p9 lab=VCM}
C {ipin.sym} 2700 -440 0 0 {name=p10 lab=SW_OA}
C {ipin.sym} 2700 -400 0 0 {name=p11 lab=SW_OAB}
T {PORTS} 2640 -620 0 0 0.3 0.3 {}

N 40 -700 400 -700 {lab=VDD}
N 400 -700 440 -700 {lab=VDD}
N 440 -700 1400 -700 {lab=VDD}
N 1400 -700 1440 -700 {lab=VDD}
N 1440 -700 2760 -700 {lab=VDD}
N 40 700 1220 700 {lab=VSS}
N 1220 700 1400 700 {lab=VSS}
N 1400 700 1460 700 {lab=VSS}
N 1460 700 2760 700 {lab=VSS}

T {TOP SOURCE} 1300 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -600 0 0 {name=MT[15:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {16 VBP units of 25 nA, 400 nA for both halves} 1460 -620 0 0 0.2 0.2 {}
N 1400 -630 1400 -700 {lab=VDD}
N 1400 -600 1440 -600 {lab=VDD}
N 1440 -600 1440 -700 {lab=VDD}
C {lab_pin.sym} 1360 -600 0 0 {name=l1 lab=VBP}
N 1400 -570 1400 -520 {lab=VTOP}
N 920 -520 960 -520 {lab=VTOP}
N 960 -520 1400 -520 {lab=VTOP}
N 1400 -520 1840 -520 {lab=VTOP}
N 1840 -520 1880 -520 {lab=VTOP}

T {INVERTER A} 960 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MPA L=3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {LVT, near weak inversion at 200 nA; L = 3 keeps its gds near half of the diode load's gm} 980 -380 0 0 0.2 0.2 {}
N 920 -330 920 -520 {lab=VTOP}
N 920 -300 960 -300 {lab=VTOP}
N 960 -300 960 -520 {lab=VTOP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MNA L=2 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
T {LVT for its low flicker noise; 64 um2 of gate} 940 330 0 0 0.2 0.2 {}
N 920 300 950 300 {lab=VSS}
C {lab_pin.sym} 950 300 0 1 {name=l2 lab=VSS}
N 920 330 920 380 {lab=VFOOT}
N 920 -270 920 0 {lab=OUTN}
N 920 0 920 270 {lab=OUTN}
N 880 -300 840 -300 {lab=GA}
N 880 300 840 300 {lab=GA}
N 840 -300 840 -50 {lab=GA}
N 840 -50 840 140 {lab=GA}
N 840 140 840 300 {lab=GA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -50 1 0 {name=CA[7:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {8 pF coupling, eight 0.98 pF units; top plate on the gate} 660 -120 0 0 0.2 0.2 {}
N 790 -50 840 -50 {lab=GA}
N 600 -50 730 -50 {lab=IN}

T {INVERTER B} 1640 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 1 {name=MPB L=3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {matches MPA} 1940 -260 0 0 0.2 0.2 {}
N 1880 -330 1880 -520 {lab=VTOP}
N 1880 -300 1840 -300 {lab=VTOP}
N 1840 -300 1840 -520 {lab=VTOP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 300 0 1 {name=MNB L=2 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
T {matches MNA} 1940 330 0 0 0.2 0.2 {}
N 1880 300 1850 300 {lab=VSS}
C {lab_pin.sym} 1850 300 0 0 {name=l3 lab=VSS}
N 1880 330 1880 380 {lab=VFOOT}
N 1880 -270 1880 0 {lab=OUTP}
N 1880 0 1880 270 {lab=OUTP}
N 1920 -300 1960 -300 {lab=GB}
N 1920 300 1960 300 {lab=GB}
N 1960 -300 1960 -50 {lab=GB}
N 1960 -50 1960 140 {lab=GB}
N 1960 140 1960 300 {lab=GB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -50 3 0 {name=CB[7:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matches CA} 2000 -120 0 0 0.2 0.2 {}
N 1960 -50 2010 -50 {lab=GB}
N 2070 -50 2200 -50 {lab=REF}

T {DIODE LOADS} 1320 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 150 0 0 {name=MDA L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
T {gain is (gm_n + gm_p) / (gm_d + gds), about 29 dB; weak inversion at 8 nA, so the gm ratio holds over temperature} 1000 190 0 0 0.2 0.2 {}
N 1100 120 1100 100 {lab=OUTN}
N 1100 100 1100 0 {lab=OUTN}
N 1100 0 920 0 {lab=OUTN}
N 1060 150 1060 100 {lab=OUTN}
N 1060 100 1100 100 {lab=OUTN}
N 1100 150 1130 150 {lab=VSS}
C {lab_pin.sym} 1130 150 0 1 {name=l4 lab=VSS}
N 1100 180 1100 460 {lab=VD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 150 0 1 {name=MDB L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
T {matches MDA} 1740 100 0 0 0.2 0.2 {}
N 1700 120 1700 100 {lab=OUTP}
N 1700 100 1700 0 {lab=OUTP}
N 1700 0 1880 0 {lab=OUTP}
N 1740 150 1740 100 {lab=OUTP}
N 1740 100 1700 100 {lab=OUTP}
N 1700 150 1670 150 {lab=VSS}
C {lab_pin.sym} 1670 150 0 0 {name=l5 lab=VSS}
N 1700 180 1700 460 {lab=VD}
N 1100 460 1400 460 {lab=VD}
N 1400 460 1700 460 {lab=VD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 500 0 0 {name=MDS1[1:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1380 580 0 0 {name=MDS2[1:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1380 660 0 0 {name=MDS3[1:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {two VBN units in parallel, three deep: 2/3 of a unit, about 17 nA for both diodes} 1490 560 0 0 0.2 0.2 {}
N 1400 460 1400 470 {lab=VD}
N 1400 530 1400 550 {lab=VS1}
N 1400 610 1400 630 {lab=VS2}
N 1400 690 1400 700 {lab=VSS}
N 1460 500 1460 580 {lab=VSS}
N 1460 580 1460 660 {lab=VSS}
N 1460 660 1460 700 {lab=VSS}
N 1360 500 1320 500 {lab=VBN}
N 1360 580 1320 580 {lab=VBN}
N 1360 660 1320 660 {lab=VBN}
N 1320 500 1320 580 {lab=VBN}
N 1320 580 1320 660 {lab=VBN}
C {lab_pin.sym} 1320 500 0 0 {name=l6 lab=VBN}
N 1400 500 1460 500 {lab=VSS}
N 1400 580 1460 580 {lab=VSS}
N 1400 660 1460 660 {lab=VSS}

T {CMFB FOOT} 1120 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MF L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {short L keeps its gate pole well above the CMFB crossover} 980 650 0 0 0.2 0.2 {}
N 920 380 1220 380 {lab=VFOOT}
N 1220 380 1880 380 {lab=VFOOT}
N 1220 380 1220 570 {lab=VFOOT}
N 1220 630 1220 700 {lab=VSS}
N 1220 600 1250 600 {lab=VSS}
C {lab_pin.sym} 1250 600 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l11 lab=VCMFB}

T {SERVO A} 80 90 0 0 0.3 0.3 {}
T {pseudo-resistor from each output to its own gate; corner (1 + A) / (2 pi R C) under 20 Hz at ff 70 C} 80 320 0 0 0.2 0.2 {}
N 100 140 160 140 {lab=GA}
N 160 140 300 140 {lab=GA}
N 300 140 480 140 {lab=GA}
N 480 140 620 140 {lab=GA}
N 620 140 840 140 {lab=GA}
N 40 280 70 280 {lab=OUTN}
N 70 280 100 280 {lab=OUTN}
N 100 280 240 280 {lab=OUTN}
N 240 280 300 280 {lab=OUTN}
N 300 280 330 280 {lab=OUTN}
N 330 280 480 280 {lab=OUTN}
N 480 280 620 280 {lab=OUTN}
C {lab_pin.sym} 40 280 0 0 {name=l12 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 120 210 2 0 {name=MRA1 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 100 140 100 180 {lab=GA}
N 100 240 100 280 {lab=OUTN}
N 140 210 160 210 {lab=GA}
N 160 210 160 140 {lab=GA}
N 100 210 70 210 {lab=OUTN}
N 70 210 70 280 {lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 280 210 0 0 {name=MRA2 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {antiparallel half} 200 250 0 0 0.2 0.2 {}
N 300 140 300 180 {lab=GA}
N 300 240 300 280 {lab=OUTN}
N 260 210 240 210 {lab=OUTN}
N 240 210 240 280 {lab=OUTN}
N 300 210 330 210 {lab=OUTN}
N 330 210 330 280 {lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 460 210 0 0 {name=MSAN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {minimum settle switch} 400 250 0 0 0.2 0.2 {}
N 480 140 480 180 {lab=GA}
N 480 240 480 280 {lab=OUTN}
C {lab_pin.sym} 440 210 0 0 {name=l13 lab=SW_OA}
N 480 210 510 210 {lab=VSS}
C {lab_pin.sym} 510 210 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 210 2 0 {name=MSAP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cancels part of the NMOS charge} 560 250 0 0 0.2 0.2 {}
N 620 140 620 180 {lab=GA}
N 620 240 620 280 {lab=OUTN}
C {lab_pin.sym} 660 210 0 1 {name=l15 lab=SW_OAB}
N 620 210 590 210 {lab=VDD}
C {lab_pin.sym} 590 210 0 0 {name=l16 lab=VDD}

T {SERVO B} 2100 90 0 0 0.3 0.3 {}
N 1960 140 2120 140 {lab=GB}
N 2120 140 2340 140 {lab=GB}
N 2340 140 2480 140 {lab=GB}
N 2480 140 2600 140 {lab=GB}
N 2600 140 2660 140 {lab=GB}
N 2120 280 2340 280 {lab=OUTP}
N 2340 280 2420 280 {lab=OUTP}
N 2420 280 2480 280 {lab=OUTP}
N 2480 280 2510 280 {lab=OUTP}
N 2510 280 2570 280 {lab=OUTP}
N 2570 280 2600 280 {lab=OUTP}
N 2600 280 2700 280 {lab=OUTP}
C {lab_pin.sym} 2700 280 0 1 {name=l17 lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 2140 210 2 0 {name=MSBP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2120 140 2120 180 {lab=GB}
N 2120 240 2120 280 {lab=OUTP}
C {lab_pin.sym} 2160 210 0 1 {name=l18 lab=SW_OAB}
N 2120 210 2090 210 {lab=VDD}
C {lab_pin.sym} 2090 210 0 0 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2320 210 0 0 {name=MSBN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2340 140 2340 180 {lab=GB}
N 2340 240 2340 280 {lab=OUTP}
C {lab_pin.sym} 2300 210 0 0 {name=l20 lab=SW_OA}
N 2340 210 2370 210 {lab=VSS}
C {lab_pin.sym} 2370 210 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2460 210 0 0 {name=MRB2 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2480 140 2480 180 {lab=GB}
N 2480 240 2480 280 {lab=OUTP}
N 2440 210 2420 210 {lab=OUTP}
N 2420 210 2420 280 {lab=OUTP}
N 2480 210 2510 210 {lab=OUTP}
N 2510 210 2510 280 {lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 2620 210 2 0 {name=MRB1 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {matches servo A} 2440 320 0 0 0.2 0.2 {}
N 2600 140 2600 180 {lab=GB}
N 2600 240 2600 280 {lab=OUTP}
N 2640 210 2660 210 {lab=GB}
N 2660 210 2660 140 {lab=GB}
N 2600 210 2570 210 {lab=OUTP}
N 2570 210 2570 280 {lab=OUTP}

T {ANTENNA DIODES A} 400 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 460 450 0 0 {name=DSAN model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N 460 420 460 400 {lab=SW_OA}
C {lab_pin.sym} 460 400 0 0 {name=l40 lab=SW_OA}
N 460 480 460 500 {lab=VSS}
C {lab_pin.sym} 460 500 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/diode.sym} 640 450 0 0 {name=DSAP model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N 640 420 640 400 {lab=SW_OAB}
C {lab_pin.sym} 640 400 0 0 {name=l42 lab=SW_OAB}
N 640 480 640 500 {lab=VSS}
C {lab_pin.sym} 640 500 0 0 {name=l43 lab=VSS}
T {one on each switch gate lane in each half,
since the lanes reach no diffusion in the block;
0.45 x 0.45 um, the kit's smallest, clears
the antenna check} 400 520 0 0 0.2 0.2 {}

T {ANTENNA DIODES B} 2100 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 2140 450 0 0 {name=DSBP model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N 2140 420 2140 400 {lab=SW_OAB}
C {lab_pin.sym} 2140 400 0 0 {name=l44 lab=SW_OAB}
N 2140 480 2140 500 {lab=VSS}
C {lab_pin.sym} 2140 500 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/diode.sym} 2320 450 0 0 {name=DSBN model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N 2320 420 2320 400 {lab=SW_OA}
C {lab_pin.sym} 2320 400 0 0 {name=l46 lab=SW_OA}
N 2320 480 2320 500 {lab=VSS}
C {lab_pin.sym} 2320 500 0 0 {name=l47 lab=VSS}
T {matches A} 2100 520 0 0 0.2 0.2 {}

T {COMMON-MODE FEEDBACK} 80 -660 0 0 0.3 0.3 {}
T {outputs above VCM steer the tail to MDY, which raises the foot current} 80 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -600 0 0 {name=MTC[1:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {2 VBP units, 50 nA tail} 460 -620 0 0 0.2 0.2 {}
N 400 -630 400 -700 {lab=VDD}
N 400 -600 440 -600 {lab=VDD}
N 440 -600 440 -700 {lab=VDD}
C {lab_pin.sym} 360 -600 0 0 {name=l22 lab=VBP}
N 400 -570 400 -520 {lab=VTC}
N 200 -520 230 -520 {lab=VTC}
N 230 -520 340 -520 {lab=VTC}
N 340 -520 370 -520 {lab=VTC}
N 370 -520 400 -520 {lab=VTC}
N 400 -520 500 -520 {lab=VTC}
N 500 -520 530 -520 {lab=VTC}
N 530 -520 640 -520 {lab=VTC}
N 640 -520 670 -520 {lab=VTC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -420 0 0 {name=MC1 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 200 -450 200 -520 {lab=VTC}
N 200 -420 230 -420 {lab=VTC}
N 230 -420 230 -520 {lab=VTC}
C {lab_pin.sym} 160 -420 0 0 {name=l23 lab=OUTP}
N 200 -390 200 -340 {lab=VX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -420 0 0 {name=MC2 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {sense pair} 180 -480 0 0 0.2 0.2 {}
N 340 -450 340 -520 {lab=VTC}
N 340 -420 370 -420 {lab=VTC}
N 370 -420 370 -520 {lab=VTC}
C {lab_pin.sym} 300 -420 0 0 {name=l24 lab=OUTN}
N 340 -390 340 -340 {lab=VX}
N 200 -340 270 -340 {lab=VX}
N 270 -340 340 -340 {lab=VX}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=MDX L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {matches MDY} 150 -230 0 0 0.2 0.2 {}
N 270 -340 270 -300 {lab=VX}
N 270 -300 270 -280 {lab=VX}
N 230 -250 230 -300 {lab=VX}
N 230 -300 270 -300 {lab=VX}
N 270 -250 300 -250 {lab=VSS}
C {lab_pin.sym} 300 -250 0 1 {name=l25 lab=VSS}
N 270 -220 270 -200 {lab=VSS}
C {lab_pin.sym} 270 -200 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -420 0 0 {name=MC3 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 500 -450 500 -520 {lab=VTC}
N 500 -420 530 -420 {lab=VTC}
N 530 -420 530 -520 {lab=VTC}
C {lab_pin.sym} 460 -420 0 0 {name=l27 lab=VCM}
N 500 -390 500 -340 {lab=VCMFB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -420 0 0 {name=MC4 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {reference side, VCM} 500 -480 0 0 0.2 0.2 {}
N 640 -450 640 -520 {lab=VTC}
N 640 -420 670 -420 {lab=VTC}
N 670 -420 670 -520 {lab=VTC}
C {lab_pin.sym} 600 -420 0 0 {name=l28 lab=VCM}
N 640 -390 640 -340 {lab=VCMFB}
N 500 -340 570 -340 {lab=VCMFB}
N 570 -340 640 -340 {lab=VCMFB}
N 640 -340 700 -340 {lab=VCMFB}
C {lab_pin.sym} 700 -340 0 1 {name=l29 lab=VCMFB}
C {sky130_fd_pr/nfet_01v8.sym} 550 -250 0 0 {name=MDY L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {diode, sets the foot gate} 590 -230 0 0 0.2 0.2 {}
N 570 -340 570 -300 {lab=VCMFB}
N 570 -300 570 -280 {lab=VCMFB}
N 530 -250 530 -300 {lab=VCMFB}
N 530 -300 570 -300 {lab=VCMFB}
N 570 -250 600 -250 {lab=VSS}
C {lab_pin.sym} 600 -250 0 1 {name=l30 lab=VSS}
N 570 -220 570 -200 {lab=VSS}
C {lab_pin.sym} 570 -200 0 1 {name=l31 lab=VSS}

C {lab_wire.sym} 840 -50 0 0 {name=w1 lab=GA}
C {lab_wire.sym} 1960 -50 0 1 {name=w2 lab=GB}
C {lab_wire.sym} 1400 -520 0 0 {name=w3 lab=VTOP}
C {lab_wire.sym} 1220 380 0 0 {name=w4 lab=VFOOT}
C {lab_wire.sym} 1400 460 0 0 {name=w5 lab=VD}
C {lab_wire.sym} 1400 530 0 0 {name=w6 lab=VS1[1:0]}
C {lab_wire.sym} 1400 610 0 0 {name=w7 lab=VS2[1:0]}
C {lab_wire.sym} 400 -520 0 0 {name=w8 lab=VTC}
C {lab_wire.sym} 270 -340 0 0 {name=w9 lab=VX}
C {lab_wire.sym} 920 0 0 0 {name=w10 lab=OUTN}
C {lab_wire.sym} 1880 0 0 1 {name=w11 lab=OUTP}
