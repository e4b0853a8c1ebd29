v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -400 -220 0 0 {name=p8 lab=TRIM0}
C {opin.sym} -400 -180 0 0 {name=p9 lab=OUT}
C {ipin.sym} -400 -140 0 0 {name=p10 lab=VBP}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=VBN}
T {INPUT PAIR AND LATCHING LOAD} -400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLA L=8.4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=p13 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=p15 lab=VDD}
T {diode load, 5% longer than the cross pair for about 3 mV hysteresis} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MXA L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 0 0 0 {name=p16 lab=B}
C {lab_pin.sym} 440 30 0 1 {name=p17 lab=A}
C {lab_pin.sym} 440 -30 0 1 {name=p18 lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=p19 lab=VDD}
T {cross-coupled at the diode W, since the model gives no current ratio for W near 1 and fails W 1.03 at ss} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MXB L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 0 0 0 {name=p20 lab=A}
C {lab_pin.sym} 860 30 0 1 {name=p21 lab=B}
C {lab_pin.sym} 860 -30 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=p23 lab=VDD}
T {matches MXA} 910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MLB L=8.4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 0 0 0 {name=p24 lab=B}
C {lab_pin.sym} 1280 30 0 1 {name=p25 lab=B}
C {lab_pin.sym} 1280 -30 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=p27 lab=VDD}
T {matches MLA} 1330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MI1 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 220 0 0 {name=p28 lab=INP}
C {lab_pin.sym} 20 190 0 1 {name=p29 lab=A}
C {lab_pin.sym} 20 250 0 1 {name=p30 lab=TAIL}
C {lab_pin.sym} 20 220 0 1 {name=p31 lab=VSS}
T {input pair in weak inversion, 18 um2 for about 1 mV sigma} 70 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MI2 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 220 0 0 {name=p32 lab=INN}
C {lab_pin.sym} 1280 190 0 1 {name=p33 lab=B}
C {lab_pin.sym} 1280 250 0 1 {name=p34 lab=TAIL}
C {lab_pin.sym} 1280 220 0 1 {name=p35 lab=VSS}
T {matches MI1} 1330 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 0 {name=MT L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=2}
C {lab_pin.sym} 400 420 0 0 {name=p36 lab=VBN}
C {lab_pin.sym} 440 390 0 1 {name=p37 lab=TAIL}
C {lab_pin.sym} 440 450 0 1 {name=p38 lab=VSS}
C {lab_pin.sym} 440 420 0 1 {name=p39 lab=VSS}
T {two bias units, 50 nA tail} 490 400 0 0 0.2 0.2 {}
T {OUTPUT STAGE} -400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MOA L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 640 0 0 {name=p40 lab=B}
C {lab_pin.sym} 20 670 0 1 {name=p41 lab=OM}
C {lab_pin.sym} 20 610 0 1 {name=p42 lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=p43 lab=VDD}
T {copies the B diode at half size to save current} 70 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MOB L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 640 0 0 {name=p44 lab=A}
C {lab_pin.sym} 440 670 0 1 {name=p45 lab=OX}
C {lab_pin.sym} 440 610 0 1 {name=p46 lab=VDD}
C {lab_pin.sym} 440 640 0 1 {name=p47 lab=VDD}
T {copies the A diode at half size} 490 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MNA L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 860 0 0 {name=p48 lab=OM}
C {lab_pin.sym} 20 830 0 1 {name=p49 lab=OM}
C {lab_pin.sym} 20 890 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 20 860 0 1 {name=p51 lab=VSS}
T {mirror diode} 70 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 860 0 0 {name=MNB L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 860 0 0 {name=p52 lab=OM}
C {lab_pin.sym} 440 830 0 1 {name=p53 lab=OX}
C {lab_pin.sym} 440 890 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 440 860 0 1 {name=p55 lab=VSS}
T {matches MNA} 490 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=MP1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 640 0 0 {name=p56 lab=OX}
C {lab_pin.sym} 860 670 0 1 {name=p57 lab=OB}
C {lab_pin.sym} 860 610 0 1 {name=p58 lab=VDD}
C {lab_pin.sym} 860 640 0 1 {name=p59 lab=VDD}
T {long first inverter limits crowbar current on the slow OX edge} 910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 860 0 0 {name=MN1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 860 0 0 {name=p60 lab=OX}
C {lab_pin.sym} 860 830 0 1 {name=p61 lab=OB}
C {lab_pin.sym} 860 890 0 1 {name=p62 lab=VSS}
C {lab_pin.sym} 860 860 0 1 {name=p63 lab=VSS}
T {long first inverter} 910 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=MP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 640 0 0 {name=p64 lab=OB}
C {lab_pin.sym} 1280 670 0 1 {name=p65 lab=OUT}
C {lab_pin.sym} 1280 610 0 1 {name=p66 lab=VDD}
C {lab_pin.sym} 1280 640 0 1 {name=p67 lab=VDD}
T {output inverter, drives the capture flop clock} 1330 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 860 0 0 {name=MN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 860 0 0 {name=p68 lab=OB}
C {lab_pin.sym} 1280 830 0 1 {name=p69 lab=OUT}
C {lab_pin.sym} 1280 890 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 1280 860 0 1 {name=p71 lab=VSS}
T {output inverter} 1330 840 0 0 0.2 0.2 {}
T {THRESHOLD DAC} -400 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MREF L=18 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} -20 1100 0 0 {name=p1001 lab=VBP}
C {lab_pin.sym} 20 1070 0 1 {name=p1002 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=p1003 lab=VBD}
C {lab_pin.sym} 20 1100 0 1 {name=p1004 lab=VDD}
T {copies VBP at about 5 nA} 70 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MDIO L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=6}
C {lab_pin.sym} 820 1100 0 0 {name=p1005 lab=VBD}
C {lab_pin.sym} 860 1070 0 1 {name=p1006 lab=VBD}
C {lab_pin.sym} 860 1130 0 1 {name=p1007 lab=VSS}
C {lab_pin.sym} 860 1100 0 1 {name=p1008 lab=VSS}
T {6 units as a diode, so one unit carries half an LSB} 910 1080 0 0 0.2 0.2 {}
T {half-LSB units, weights by mult} -400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MPED L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=11}
C {lab_pin.sym} -20 1300 0 0 {name=p1009 lab=VBD}
C {lab_pin.sym} 20 1270 0 1 {name=p1010 lab=B}
C {lab_pin.sym} 20 1330 0 1 {name=p1011 lab=SPED}
C {lab_pin.sym} 20 1300 0 1 {name=p1012 lab=VSS}
T {pedestal of 5.5 LSB keeps the first step under 1.6 dB} 70 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MSPED L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1300 0 0 {name=p1013 lab=VDD}
C {lab_pin.sym} 860 1270 0 1 {name=p1014 lab=SPED}
C {lab_pin.sym} 860 1330 0 1 {name=p1015 lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=p1016 lab=VSS}
T {held on to match the bit switches} 910 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MD0 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=2}
C {lab_pin.sym} -20 1500 0 0 {name=p1017 lab=VBD}
C {lab_pin.sym} 20 1470 0 1 {name=p1018 lab=B}
C {lab_pin.sym} 20 1530 0 1 {name=p1019 lab=SD0}
C {lab_pin.sym} 20 1500 0 1 {name=p1020 lab=VSS}
T {bit 0, L 20 is the model limit and W 0.42 fails its check at ss beyond L 18.8} 70 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=MSD0 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1500 0 0 {name=p1021 lab=TRIM0}
C {lab_pin.sym} 860 1470 0 1 {name=p1022 lab=SD0}
C {lab_pin.sym} 860 1530 0 1 {name=p1023 lab=VSS}
C {lab_pin.sym} 860 1500 0 1 {name=p1024 lab=VSS}
T {switch at the foot, so an open bit stops dead} 910 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MD1 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} -20 1700 0 0 {name=p1025 lab=VBD}
C {lab_pin.sym} 20 1670 0 1 {name=p1026 lab=B}
C {lab_pin.sym} 20 1730 0 1 {name=p1027 lab=SD1}
C {lab_pin.sym} 20 1700 0 1 {name=p1028 lab=VSS}
T {bit 1} 70 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1700 0 0 {name=MSD1 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1700 0 0 {name=p1029 lab=TRIM1}
C {lab_pin.sym} 860 1670 0 1 {name=p1030 lab=SD1}
C {lab_pin.sym} 860 1730 0 1 {name=p1031 lab=VSS}
C {lab_pin.sym} 860 1700 0 1 {name=p1032 lab=VSS}
T {switch} 910 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MD2 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=8}
C {lab_pin.sym} -20 1900 0 0 {name=p1033 lab=VBD}
C {lab_pin.sym} 20 1870 0 1 {name=p1034 lab=B}
C {lab_pin.sym} 20 1930 0 1 {name=p1035 lab=SD2}
C {lab_pin.sym} 20 1900 0 1 {name=p1036 lab=VSS}
T {bit 2} 70 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1900 0 0 {name=MSD2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1900 0 0 {name=p1037 lab=TRIM2}
C {lab_pin.sym} 860 1870 0 1 {name=p1038 lab=SD2}
C {lab_pin.sym} 860 1930 0 1 {name=p1039 lab=VSS}
C {lab_pin.sym} 860 1900 0 1 {name=p1040 lab=VSS}
T {switch} 910 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MD3 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=16}
C {lab_pin.sym} -20 2100 0 0 {name=p1041 lab=VBD}
C {lab_pin.sym} 20 2070 0 1 {name=p1042 lab=B}
C {lab_pin.sym} 20 2130 0 1 {name=p1043 lab=SD3}
C {lab_pin.sym} 20 2100 0 1 {name=p1044 lab=VSS}
T {bit 3} 70 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100 0 0 {name=MSD3 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2100 0 0 {name=p1045 lab=TRIM3}
C {lab_pin.sym} 860 2070 0 1 {name=p1046 lab=SD3}
C {lab_pin.sym} 860 2130 0 1 {name=p1047 lab=VSS}
C {lab_pin.sym} 860 2100 0 1 {name=p1048 lab=VSS}
T {switch} 910 2080 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 2400 0 0 0.2 0.2 {}
C {capa.sym} 0 2500 0 0 {name=Cw_A m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2470 0 1 {name=p412 lab=A}
C {lab_pin.sym} 0 2530 0 1 {name=p413 lab=VSS}
T {wire-load estimate} 70 2480 0 0 0.2 0.2 {}
C {capa.sym} 200 2500 0 0 {name=Cw_B m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2470 0 1 {name=p414 lab=B}
C {lab_pin.sym} 200 2530 0 1 {name=p415 lab=VSS}
T {wire-load estimate, B runs along the DAC} 270 2480 0 0 0.2 0.2 {}
C {capa.sym} 400 2500 0 0 {name=Cw_OX m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 2470 0 1 {name=p416 lab=OX}
C {lab_pin.sym} 400 2530 0 1 {name=p417 lab=VSS}
T {wire-load estimate} 470 2480 0 0 0.2 0.2 {}
C {capa.sym} 600 2500 0 0 {name=Cw_VBD m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2470 0 1 {name=p1049 lab=VBD}
C {lab_pin.sym} 600 2530 0 1 {name=p1050 lab=VSS}
T {wire-load estimate, gate line along the DAC} 670 2480 0 0 0.2 0.2 {}
