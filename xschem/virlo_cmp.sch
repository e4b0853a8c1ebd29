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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLA L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=p13 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=p15 lab=VDD}
T {diode load, long for matching} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MXA L=8 W=1.03 nf=1 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 0 0 0 {name=p16 lab=B}
C {lab_pin.sym} 440 30 0 1 {name=p17 lab=A}
C {lab_pin.sym} 440 -30 0 1 {name=p18 lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=p19 lab=VDD}
T {cross-coupled, W ratio to the diode sets the hysteresis} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MXB L=8 W=1.03 nf=1 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 0 0 0 {name=p20 lab=A}
C {lab_pin.sym} 860 30 0 1 {name=p21 lab=B}
C {lab_pin.sym} 860 -30 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=p23 lab=VDD}
T {matches MXA} 910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MLB L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 0 0 0 {name=p24 lab=B}
C {lab_pin.sym} 1280 30 0 1 {name=p25 lab=B}
C {lab_pin.sym} 1280 -30 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=p27 lab=VDD}
T {matches MLA} 1330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MI1 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 220 0 0 {name=p28 lab=INP}
C {lab_pin.sym} 20 190 0 1 {name=p29 lab=A}
C {lab_pin.sym} 20 250 0 1 {name=p30 lab=TAIL}
C {lab_pin.sym} 20 220 0 1 {name=p31 lab=VSS}
T {input pair in weak inversion, 18 um2 for about 1 mV sigma} 70 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MI2 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 220 0 0 {name=p32 lab=INN}
C {lab_pin.sym} 1280 190 0 1 {name=p33 lab=B}
C {lab_pin.sym} 1280 250 0 1 {name=p34 lab=TAIL}
C {lab_pin.sym} 1280 220 0 1 {name=p35 lab=VSS}
T {matches MI1} 1330 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 0 {name=MT L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=2}
C {lab_pin.sym} 400 420 0 0 {name=p36 lab=VBN}
C {lab_pin.sym} 440 390 0 1 {name=p37 lab=TAIL}
C {lab_pin.sym} 440 450 0 1 {name=p38 lab=VSS}
C {lab_pin.sym} 440 420 0 1 {name=p39 lab=VSS}
T {two bias units, 50 nA tail} 490 400 0 0 0.2 0.2 {}
T {OUTPUT STAGE} -400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MOA L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 640 0 0 {name=p40 lab=B}
C {lab_pin.sym} 20 670 0 1 {name=p41 lab=OM}
C {lab_pin.sym} 20 610 0 1 {name=p42 lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=p43 lab=VDD}
T {copies the B diode at half size to save current} 70 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MOB L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 640 0 0 {name=p44 lab=A}
C {lab_pin.sym} 440 670 0 1 {name=p45 lab=OX}
C {lab_pin.sym} 440 610 0 1 {name=p46 lab=VDD}
C {lab_pin.sym} 440 640 0 1 {name=p47 lab=VDD}
T {copies the A diode at half size} 490 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MNA L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 860 0 0 {name=p48 lab=OM}
C {lab_pin.sym} 20 830 0 1 {name=p49 lab=OM}
C {lab_pin.sym} 20 890 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 20 860 0 1 {name=p51 lab=VSS}
T {mirror diode} 70 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 860 0 0 {name=MNB L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 860 0 0 {name=p52 lab=OM}
C {lab_pin.sym} 440 830 0 1 {name=p53 lab=OX}
C {lab_pin.sym} 440 890 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 440 860 0 1 {name=p55 lab=VSS}
T {matches MNA} 490 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=MP1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 640 0 0 {name=p56 lab=OX}
C {lab_pin.sym} 860 670 0 1 {name=p57 lab=OB}
C {lab_pin.sym} 860 610 0 1 {name=p58 lab=VDD}
C {lab_pin.sym} 860 640 0 1 {name=p59 lab=VDD}
T {long first inverter limits crowbar current on the slow OX edge} 910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 860 0 0 {name=MN1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 860 0 0 {name=p60 lab=OX}
C {lab_pin.sym} 860 830 0 1 {name=p61 lab=OB}
C {lab_pin.sym} 860 890 0 1 {name=p62 lab=VSS}
C {lab_pin.sym} 860 860 0 1 {name=p63 lab=VSS}
T {long first inverter} 910 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=MP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 640 0 0 {name=p64 lab=OB}
C {lab_pin.sym} 1280 670 0 1 {name=p65 lab=OUT}
C {lab_pin.sym} 1280 610 0 1 {name=p66 lab=VDD}
C {lab_pin.sym} 1280 640 0 1 {name=p67 lab=VDD}
T {output inverter, drives the capture flop clock} 1330 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 860 0 0 {name=MN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 860 0 0 {name=p68 lab=OB}
C {lab_pin.sym} 1280 830 0 1 {name=p69 lab=OUT}
C {lab_pin.sym} 1280 890 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 1280 860 0 1 {name=p71 lab=VSS}
T {output inverter} 1330 840 0 0 0.2 0.2 {}
T {THRESHOLD DAC} -400 1000 0 0 0.2 0.2 {}
T {pedestal of 5 units, switch held on to match the bits} -400 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MPED_0A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1100 0 0 {name=p72 lab=VBN}
C {lab_pin.sym} 20 1070 0 1 {name=p73 lab=B}
C {lab_pin.sym} 20 1130 0 1 {name=p74 lab=PED_0a}
C {lab_pin.sym} 20 1100 0 1 {name=p75 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 70 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MPED_0B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1250 0 0 {name=p76 lab=VBN}
C {lab_pin.sym} 20 1220 0 1 {name=p77 lab=PED_0a}
C {lab_pin.sym} 20 1280 0 1 {name=p78 lab=PED_0b}
C {lab_pin.sym} 20 1250 0 1 {name=p79 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MPED_0C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1400 0 0 {name=p80 lab=VBN}
C {lab_pin.sym} 20 1370 0 1 {name=p81 lab=PED_0b}
C {lab_pin.sym} 20 1430 0 1 {name=p82 lab=PED_0c}
C {lab_pin.sym} 20 1400 0 1 {name=p83 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=MPED_0D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1550 0 0 {name=p84 lab=VBN}
C {lab_pin.sym} 20 1520 0 1 {name=p85 lab=PED_0c}
C {lab_pin.sym} 20 1580 0 1 {name=p86 lab=SPED}
C {lab_pin.sym} 20 1550 0 1 {name=p87 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MPED_1A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1100 0 0 {name=p88 lab=VBN}
C {lab_pin.sym} 440 1070 0 1 {name=p89 lab=B}
C {lab_pin.sym} 440 1130 0 1 {name=p90 lab=PED_1a}
C {lab_pin.sym} 440 1100 0 1 {name=p91 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1250 0 0 {name=MPED_1B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1250 0 0 {name=p92 lab=VBN}
C {lab_pin.sym} 440 1220 0 1 {name=p93 lab=PED_1a}
C {lab_pin.sym} 440 1280 0 1 {name=p94 lab=PED_1b}
C {lab_pin.sym} 440 1250 0 1 {name=p95 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MPED_1C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1400 0 0 {name=p96 lab=VBN}
C {lab_pin.sym} 440 1370 0 1 {name=p97 lab=PED_1b}
C {lab_pin.sym} 440 1430 0 1 {name=p98 lab=PED_1c}
C {lab_pin.sym} 440 1400 0 1 {name=p99 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1550 0 0 {name=MPED_1D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1550 0 0 {name=p100 lab=VBN}
C {lab_pin.sym} 440 1520 0 1 {name=p101 lab=PED_1c}
C {lab_pin.sym} 440 1580 0 1 {name=p102 lab=SPED}
C {lab_pin.sym} 440 1550 0 1 {name=p103 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MPED_2A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1100 0 0 {name=p104 lab=VBN}
C {lab_pin.sym} 860 1070 0 1 {name=p105 lab=B}
C {lab_pin.sym} 860 1130 0 1 {name=p106 lab=PED_2a}
C {lab_pin.sym} 860 1100 0 1 {name=p107 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 910 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1250 0 0 {name=MPED_2B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1250 0 0 {name=p108 lab=VBN}
C {lab_pin.sym} 860 1220 0 1 {name=p109 lab=PED_2a}
C {lab_pin.sym} 860 1280 0 1 {name=p110 lab=PED_2b}
C {lab_pin.sym} 860 1250 0 1 {name=p111 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MPED_2C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1400 0 0 {name=p112 lab=VBN}
C {lab_pin.sym} 860 1370 0 1 {name=p113 lab=PED_2b}
C {lab_pin.sym} 860 1430 0 1 {name=p114 lab=PED_2c}
C {lab_pin.sym} 860 1400 0 1 {name=p115 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1550 0 0 {name=MPED_2D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1550 0 0 {name=p116 lab=VBN}
C {lab_pin.sym} 860 1520 0 1 {name=p117 lab=PED_2c}
C {lab_pin.sym} 860 1580 0 1 {name=p118 lab=SPED}
C {lab_pin.sym} 860 1550 0 1 {name=p119 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MPED_3A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1100 0 0 {name=p120 lab=VBN}
C {lab_pin.sym} 1280 1070 0 1 {name=p121 lab=B}
C {lab_pin.sym} 1280 1130 0 1 {name=p122 lab=PED_3a}
C {lab_pin.sym} 1280 1100 0 1 {name=p123 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 1330 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1250 0 0 {name=MPED_3B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1250 0 0 {name=p124 lab=VBN}
C {lab_pin.sym} 1280 1220 0 1 {name=p125 lab=PED_3a}
C {lab_pin.sym} 1280 1280 0 1 {name=p126 lab=PED_3b}
C {lab_pin.sym} 1280 1250 0 1 {name=p127 lab=VSS}
T {DAC unit, 1 of 4 in series} 1330 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=MPED_3C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1400 0 0 {name=p128 lab=VBN}
C {lab_pin.sym} 1280 1370 0 1 {name=p129 lab=PED_3b}
C {lab_pin.sym} 1280 1430 0 1 {name=p130 lab=PED_3c}
C {lab_pin.sym} 1280 1400 0 1 {name=p131 lab=VSS}
T {DAC unit, 1 of 4 in series} 1330 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1550 0 0 {name=MPED_3D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1550 0 0 {name=p132 lab=VBN}
C {lab_pin.sym} 1280 1520 0 1 {name=p133 lab=PED_3c}
C {lab_pin.sym} 1280 1580 0 1 {name=p134 lab=SPED}
C {lab_pin.sym} 1280 1550 0 1 {name=p135 lab=VSS}
T {DAC unit, 1 of 4 in series} 1330 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MPED_4A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1100 0 0 {name=p136 lab=VBN}
C {lab_pin.sym} 1700 1070 0 1 {name=p137 lab=B}
C {lab_pin.sym} 1700 1130 0 1 {name=p138 lab=PED_4a}
C {lab_pin.sym} 1700 1100 0 1 {name=p139 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 1750 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1250 0 0 {name=MPED_4B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1250 0 0 {name=p140 lab=VBN}
C {lab_pin.sym} 1700 1220 0 1 {name=p141 lab=PED_4a}
C {lab_pin.sym} 1700 1280 0 1 {name=p142 lab=PED_4b}
C {lab_pin.sym} 1700 1250 0 1 {name=p143 lab=VSS}
T {DAC unit, 1 of 4 in series} 1750 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MPED_4C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1400 0 0 {name=p144 lab=VBN}
C {lab_pin.sym} 1700 1370 0 1 {name=p145 lab=PED_4b}
C {lab_pin.sym} 1700 1430 0 1 {name=p146 lab=PED_4c}
C {lab_pin.sym} 1700 1400 0 1 {name=p147 lab=VSS}
T {DAC unit, 1 of 4 in series} 1750 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1550 0 0 {name=MPED_4D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1550 0 0 {name=p148 lab=VBN}
C {lab_pin.sym} 1700 1520 0 1 {name=p149 lab=PED_4c}
C {lab_pin.sym} 1700 1580 0 1 {name=p150 lab=SPED}
C {lab_pin.sym} 1700 1550 0 1 {name=p151 lab=VSS}
T {DAC unit, 1 of 4 in series} 1750 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MSPED L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1300 0 0 {name=p152 lab=VDD}
C {lab_pin.sym} 2120 1270 0 1 {name=p153 lab=SPED}
C {lab_pin.sym} 2120 1330 0 1 {name=p154 lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=p155 lab=VSS}
T {group switch at the foot, so an open switch leaks through a stopped stack} 2170 1280 0 0 0.2 0.2 {}
T {bit 0, one unit} -400 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MD0_0A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1900 0 0 {name=p156 lab=VBN}
C {lab_pin.sym} 20 1870 0 1 {name=p157 lab=B}
C {lab_pin.sym} 20 1930 0 1 {name=p158 lab=D0_0a}
C {lab_pin.sym} 20 1900 0 1 {name=p159 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 70 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2050 0 0 {name=MD0_0B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 2050 0 0 {name=p160 lab=VBN}
C {lab_pin.sym} 20 2020 0 1 {name=p161 lab=D0_0a}
C {lab_pin.sym} 20 2080 0 1 {name=p162 lab=D0_0b}
C {lab_pin.sym} 20 2050 0 1 {name=p163 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MD0_0C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 2200 0 0 {name=p164 lab=VBN}
C {lab_pin.sym} 20 2170 0 1 {name=p165 lab=D0_0b}
C {lab_pin.sym} 20 2230 0 1 {name=p166 lab=D0_0c}
C {lab_pin.sym} 20 2200 0 1 {name=p167 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2350 0 0 {name=MD0_0D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 2350 0 0 {name=p168 lab=VBN}
C {lab_pin.sym} 20 2320 0 1 {name=p169 lab=D0_0c}
C {lab_pin.sym} 20 2380 0 1 {name=p170 lab=SD0}
C {lab_pin.sym} 20 2350 0 1 {name=p171 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2100 0 0 {name=MSD0 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 2100 0 0 {name=p172 lab=TRIM0}
C {lab_pin.sym} 2120 2070 0 1 {name=p173 lab=SD0}
C {lab_pin.sym} 2120 2130 0 1 {name=p174 lab=VSS}
C {lab_pin.sym} 2120 2100 0 1 {name=p175 lab=VSS}
T {group switch at the foot, so an open switch leaks through a stopped stack} 2170 2080 0 0 0.2 0.2 {}
T {bit 1, two units} -400 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MD1_0A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 2700 0 0 {name=p176 lab=VBN}
C {lab_pin.sym} 20 2670 0 1 {name=p177 lab=B}
C {lab_pin.sym} 20 2730 0 1 {name=p178 lab=D1_0a}
C {lab_pin.sym} 20 2700 0 1 {name=p179 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 70 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2850 0 0 {name=MD1_0B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 2850 0 0 {name=p180 lab=VBN}
C {lab_pin.sym} 20 2820 0 1 {name=p181 lab=D1_0a}
C {lab_pin.sym} 20 2880 0 1 {name=p182 lab=D1_0b}
C {lab_pin.sym} 20 2850 0 1 {name=p183 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MD1_0C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 3000 0 0 {name=p184 lab=VBN}
C {lab_pin.sym} 20 2970 0 1 {name=p185 lab=D1_0b}
C {lab_pin.sym} 20 3030 0 1 {name=p186 lab=D1_0c}
C {lab_pin.sym} 20 3000 0 1 {name=p187 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3150 0 0 {name=MD1_0D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 3150 0 0 {name=p188 lab=VBN}
C {lab_pin.sym} 20 3120 0 1 {name=p189 lab=D1_0c}
C {lab_pin.sym} 20 3180 0 1 {name=p190 lab=SD1}
C {lab_pin.sym} 20 3150 0 1 {name=p191 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2700 0 0 {name=MD1_1A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2700 0 0 {name=p192 lab=VBN}
C {lab_pin.sym} 440 2670 0 1 {name=p193 lab=B}
C {lab_pin.sym} 440 2730 0 1 {name=p194 lab=D1_1a}
C {lab_pin.sym} 440 2700 0 1 {name=p195 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 490 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2850 0 0 {name=MD1_1B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2850 0 0 {name=p196 lab=VBN}
C {lab_pin.sym} 440 2820 0 1 {name=p197 lab=D1_1a}
C {lab_pin.sym} 440 2880 0 1 {name=p198 lab=D1_1b}
C {lab_pin.sym} 440 2850 0 1 {name=p199 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3000 0 0 {name=MD1_1C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3000 0 0 {name=p200 lab=VBN}
C {lab_pin.sym} 440 2970 0 1 {name=p201 lab=D1_1b}
C {lab_pin.sym} 440 3030 0 1 {name=p202 lab=D1_1c}
C {lab_pin.sym} 440 3000 0 1 {name=p203 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3150 0 0 {name=MD1_1D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3150 0 0 {name=p204 lab=VBN}
C {lab_pin.sym} 440 3120 0 1 {name=p205 lab=D1_1c}
C {lab_pin.sym} 440 3180 0 1 {name=p206 lab=SD1}
C {lab_pin.sym} 440 3150 0 1 {name=p207 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2900 0 0 {name=MSD1 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 2900 0 0 {name=p208 lab=TRIM1}
C {lab_pin.sym} 2120 2870 0 1 {name=p209 lab=SD1}
C {lab_pin.sym} 2120 2930 0 1 {name=p210 lab=VSS}
C {lab_pin.sym} 2120 2900 0 1 {name=p211 lab=VSS}
T {group switch at the foot, so an open switch leaks through a stopped stack} 2170 2880 0 0 0.2 0.2 {}
T {bit 2, four units} -400 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=MD2_0A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 3500 0 0 {name=p212 lab=VBN}
C {lab_pin.sym} 20 3470 0 1 {name=p213 lab=B}
C {lab_pin.sym} 20 3530 0 1 {name=p214 lab=D2_0a}
C {lab_pin.sym} 20 3500 0 1 {name=p215 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 70 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3650 0 0 {name=MD2_0B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 3650 0 0 {name=p216 lab=VBN}
C {lab_pin.sym} 20 3620 0 1 {name=p217 lab=D2_0a}
C {lab_pin.sym} 20 3680 0 1 {name=p218 lab=D2_0b}
C {lab_pin.sym} 20 3650 0 1 {name=p219 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=MD2_0C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 3800 0 0 {name=p220 lab=VBN}
C {lab_pin.sym} 20 3770 0 1 {name=p221 lab=D2_0b}
C {lab_pin.sym} 20 3830 0 1 {name=p222 lab=D2_0c}
C {lab_pin.sym} 20 3800 0 1 {name=p223 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3950 0 0 {name=MD2_0D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 3950 0 0 {name=p224 lab=VBN}
C {lab_pin.sym} 20 3920 0 1 {name=p225 lab=D2_0c}
C {lab_pin.sym} 20 3980 0 1 {name=p226 lab=SD2}
C {lab_pin.sym} 20 3950 0 1 {name=p227 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3500 0 0 {name=MD2_1A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3500 0 0 {name=p228 lab=VBN}
C {lab_pin.sym} 440 3470 0 1 {name=p229 lab=B}
C {lab_pin.sym} 440 3530 0 1 {name=p230 lab=D2_1a}
C {lab_pin.sym} 440 3500 0 1 {name=p231 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 490 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3650 0 0 {name=MD2_1B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3650 0 0 {name=p232 lab=VBN}
C {lab_pin.sym} 440 3620 0 1 {name=p233 lab=D2_1a}
C {lab_pin.sym} 440 3680 0 1 {name=p234 lab=D2_1b}
C {lab_pin.sym} 440 3650 0 1 {name=p235 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3800 0 0 {name=MD2_1C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3800 0 0 {name=p236 lab=VBN}
C {lab_pin.sym} 440 3770 0 1 {name=p237 lab=D2_1b}
C {lab_pin.sym} 440 3830 0 1 {name=p238 lab=D2_1c}
C {lab_pin.sym} 440 3800 0 1 {name=p239 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3950 0 0 {name=MD2_1D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3950 0 0 {name=p240 lab=VBN}
C {lab_pin.sym} 440 3920 0 1 {name=p241 lab=D2_1c}
C {lab_pin.sym} 440 3980 0 1 {name=p242 lab=SD2}
C {lab_pin.sym} 440 3950 0 1 {name=p243 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3500 0 0 {name=MD2_2A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 3500 0 0 {name=p244 lab=VBN}
C {lab_pin.sym} 860 3470 0 1 {name=p245 lab=B}
C {lab_pin.sym} 860 3530 0 1 {name=p246 lab=D2_2a}
C {lab_pin.sym} 860 3500 0 1 {name=p247 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 910 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3650 0 0 {name=MD2_2B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 3650 0 0 {name=p248 lab=VBN}
C {lab_pin.sym} 860 3620 0 1 {name=p249 lab=D2_2a}
C {lab_pin.sym} 860 3680 0 1 {name=p250 lab=D2_2b}
C {lab_pin.sym} 860 3650 0 1 {name=p251 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3800 0 0 {name=MD2_2C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 3800 0 0 {name=p252 lab=VBN}
C {lab_pin.sym} 860 3770 0 1 {name=p253 lab=D2_2b}
C {lab_pin.sym} 860 3830 0 1 {name=p254 lab=D2_2c}
C {lab_pin.sym} 860 3800 0 1 {name=p255 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3950 0 0 {name=MD2_2D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 3950 0 0 {name=p256 lab=VBN}
C {lab_pin.sym} 860 3920 0 1 {name=p257 lab=D2_2c}
C {lab_pin.sym} 860 3980 0 1 {name=p258 lab=SD2}
C {lab_pin.sym} 860 3950 0 1 {name=p259 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3500 0 0 {name=MD2_3A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 3500 0 0 {name=p260 lab=VBN}
C {lab_pin.sym} 1280 3470 0 1 {name=p261 lab=B}
C {lab_pin.sym} 1280 3530 0 1 {name=p262 lab=D2_3a}
C {lab_pin.sym} 1280 3500 0 1 {name=p263 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 1330 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3650 0 0 {name=MD2_3B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 3650 0 0 {name=p264 lab=VBN}
C {lab_pin.sym} 1280 3620 0 1 {name=p265 lab=D2_3a}
C {lab_pin.sym} 1280 3680 0 1 {name=p266 lab=D2_3b}
C {lab_pin.sym} 1280 3650 0 1 {name=p267 lab=VSS}
T {DAC unit, 1 of 4 in series} 1330 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3800 0 0 {name=MD2_3C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 3800 0 0 {name=p268 lab=VBN}
C {lab_pin.sym} 1280 3770 0 1 {name=p269 lab=D2_3b}
C {lab_pin.sym} 1280 3830 0 1 {name=p270 lab=D2_3c}
C {lab_pin.sym} 1280 3800 0 1 {name=p271 lab=VSS}
T {DAC unit, 1 of 4 in series} 1330 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3950 0 0 {name=MD2_3D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 3950 0 0 {name=p272 lab=VBN}
C {lab_pin.sym} 1280 3920 0 1 {name=p273 lab=D2_3c}
C {lab_pin.sym} 1280 3980 0 1 {name=p274 lab=SD2}
C {lab_pin.sym} 1280 3950 0 1 {name=p275 lab=VSS}
T {DAC unit, 1 of 4 in series} 1330 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3700 0 0 {name=MSD2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 3700 0 0 {name=p276 lab=TRIM2}
C {lab_pin.sym} 2120 3670 0 1 {name=p277 lab=SD2}
C {lab_pin.sym} 2120 3730 0 1 {name=p278 lab=VSS}
C {lab_pin.sym} 2120 3700 0 1 {name=p279 lab=VSS}
T {group switch at the foot, so an open switch leaks through a stopped stack} 2170 3680 0 0 0.2 0.2 {}
T {bit 3, eight units} -400 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4300 0 0 {name=MD3_0A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 4300 0 0 {name=p280 lab=VBN}
C {lab_pin.sym} 20 4270 0 1 {name=p281 lab=B}
C {lab_pin.sym} 20 4330 0 1 {name=p282 lab=D3_0a}
C {lab_pin.sym} 20 4300 0 1 {name=p283 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 70 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4450 0 0 {name=MD3_0B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 4450 0 0 {name=p284 lab=VBN}
C {lab_pin.sym} 20 4420 0 1 {name=p285 lab=D3_0a}
C {lab_pin.sym} 20 4480 0 1 {name=p286 lab=D3_0b}
C {lab_pin.sym} 20 4450 0 1 {name=p287 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4600 0 0 {name=MD3_0C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 4600 0 0 {name=p288 lab=VBN}
C {lab_pin.sym} 20 4570 0 1 {name=p289 lab=D3_0b}
C {lab_pin.sym} 20 4630 0 1 {name=p290 lab=D3_0c}
C {lab_pin.sym} 20 4600 0 1 {name=p291 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4750 0 0 {name=MD3_0D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 4750 0 0 {name=p292 lab=VBN}
C {lab_pin.sym} 20 4720 0 1 {name=p293 lab=D3_0c}
C {lab_pin.sym} 20 4780 0 1 {name=p294 lab=SD3}
C {lab_pin.sym} 20 4750 0 1 {name=p295 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4300 0 0 {name=MD3_1A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 4300 0 0 {name=p296 lab=VBN}
C {lab_pin.sym} 440 4270 0 1 {name=p297 lab=B}
C {lab_pin.sym} 440 4330 0 1 {name=p298 lab=D3_1a}
C {lab_pin.sym} 440 4300 0 1 {name=p299 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 490 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4450 0 0 {name=MD3_1B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 4450 0 0 {name=p300 lab=VBN}
C {lab_pin.sym} 440 4420 0 1 {name=p301 lab=D3_1a}
C {lab_pin.sym} 440 4480 0 1 {name=p302 lab=D3_1b}
C {lab_pin.sym} 440 4450 0 1 {name=p303 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4600 0 0 {name=MD3_1C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 4600 0 0 {name=p304 lab=VBN}
C {lab_pin.sym} 440 4570 0 1 {name=p305 lab=D3_1b}
C {lab_pin.sym} 440 4630 0 1 {name=p306 lab=D3_1c}
C {lab_pin.sym} 440 4600 0 1 {name=p307 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4750 0 0 {name=MD3_1D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 4750 0 0 {name=p308 lab=VBN}
C {lab_pin.sym} 440 4720 0 1 {name=p309 lab=D3_1c}
C {lab_pin.sym} 440 4780 0 1 {name=p310 lab=SD3}
C {lab_pin.sym} 440 4750 0 1 {name=p311 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4300 0 0 {name=MD3_2A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 4300 0 0 {name=p312 lab=VBN}
C {lab_pin.sym} 860 4270 0 1 {name=p313 lab=B}
C {lab_pin.sym} 860 4330 0 1 {name=p314 lab=D3_2a}
C {lab_pin.sym} 860 4300 0 1 {name=p315 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 910 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4450 0 0 {name=MD3_2B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 4450 0 0 {name=p316 lab=VBN}
C {lab_pin.sym} 860 4420 0 1 {name=p317 lab=D3_2a}
C {lab_pin.sym} 860 4480 0 1 {name=p318 lab=D3_2b}
C {lab_pin.sym} 860 4450 0 1 {name=p319 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4600 0 0 {name=MD3_2C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 4600 0 0 {name=p320 lab=VBN}
C {lab_pin.sym} 860 4570 0 1 {name=p321 lab=D3_2b}
C {lab_pin.sym} 860 4630 0 1 {name=p322 lab=D3_2c}
C {lab_pin.sym} 860 4600 0 1 {name=p323 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4750 0 0 {name=MD3_2D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 4750 0 0 {name=p324 lab=VBN}
C {lab_pin.sym} 860 4720 0 1 {name=p325 lab=D3_2c}
C {lab_pin.sym} 860 4780 0 1 {name=p326 lab=SD3}
C {lab_pin.sym} 860 4750 0 1 {name=p327 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4300 0 0 {name=MD3_3A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 4300 0 0 {name=p328 lab=VBN}
C {lab_pin.sym} 1280 4270 0 1 {name=p329 lab=B}
C {lab_pin.sym} 1280 4330 0 1 {name=p330 lab=D3_3a}
C {lab_pin.sym} 1280 4300 0 1 {name=p331 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 1330 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4450 0 0 {name=MD3_3B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 4450 0 0 {name=p332 lab=VBN}
C {lab_pin.sym} 1280 4420 0 1 {name=p333 lab=D3_3a}
C {lab_pin.sym} 1280 4480 0 1 {name=p334 lab=D3_3b}
C {lab_pin.sym} 1280 4450 0 1 {name=p335 lab=VSS}
T {DAC unit, 1 of 4 in series} 1330 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4600 0 0 {name=MD3_3C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 4600 0 0 {name=p336 lab=VBN}
C {lab_pin.sym} 1280 4570 0 1 {name=p337 lab=D3_3b}
C {lab_pin.sym} 1280 4630 0 1 {name=p338 lab=D3_3c}
C {lab_pin.sym} 1280 4600 0 1 {name=p339 lab=VSS}
T {DAC unit, 1 of 4 in series} 1330 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4750 0 0 {name=MD3_3D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 4750 0 0 {name=p340 lab=VBN}
C {lab_pin.sym} 1280 4720 0 1 {name=p341 lab=D3_3c}
C {lab_pin.sym} 1280 4780 0 1 {name=p342 lab=SD3}
C {lab_pin.sym} 1280 4750 0 1 {name=p343 lab=VSS}
T {DAC unit, 1 of 4 in series} 1330 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4300 0 0 {name=MD3_4A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 4300 0 0 {name=p344 lab=VBN}
C {lab_pin.sym} 1700 4270 0 1 {name=p345 lab=B}
C {lab_pin.sym} 1700 4330 0 1 {name=p346 lab=D3_4a}
C {lab_pin.sym} 1700 4300 0 1 {name=p347 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 1750 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4450 0 0 {name=MD3_4B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 4450 0 0 {name=p348 lab=VBN}
C {lab_pin.sym} 1700 4420 0 1 {name=p349 lab=D3_4a}
C {lab_pin.sym} 1700 4480 0 1 {name=p350 lab=D3_4b}
C {lab_pin.sym} 1700 4450 0 1 {name=p351 lab=VSS}
T {DAC unit, 1 of 4 in series} 1750 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4600 0 0 {name=MD3_4C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 4600 0 0 {name=p352 lab=VBN}
C {lab_pin.sym} 1700 4570 0 1 {name=p353 lab=D3_4b}
C {lab_pin.sym} 1700 4630 0 1 {name=p354 lab=D3_4c}
C {lab_pin.sym} 1700 4600 0 1 {name=p355 lab=VSS}
T {DAC unit, 1 of 4 in series} 1750 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4750 0 0 {name=MD3_4D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 4750 0 0 {name=p356 lab=VBN}
C {lab_pin.sym} 1700 4720 0 1 {name=p357 lab=D3_4c}
C {lab_pin.sym} 1700 4780 0 1 {name=p358 lab=SD3}
C {lab_pin.sym} 1700 4750 0 1 {name=p359 lab=VSS}
T {DAC unit, 1 of 4 in series} 1750 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5000 0 0 {name=MD3_5A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 5000 0 0 {name=p360 lab=VBN}
C {lab_pin.sym} 20 4970 0 1 {name=p361 lab=B}
C {lab_pin.sym} 20 5030 0 1 {name=p362 lab=D3_5a}
C {lab_pin.sym} 20 5000 0 1 {name=p363 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 70 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5150 0 0 {name=MD3_5B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 5150 0 0 {name=p364 lab=VBN}
C {lab_pin.sym} 20 5120 0 1 {name=p365 lab=D3_5a}
C {lab_pin.sym} 20 5180 0 1 {name=p366 lab=D3_5b}
C {lab_pin.sym} 20 5150 0 1 {name=p367 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5300 0 0 {name=MD3_5C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 5300 0 0 {name=p368 lab=VBN}
C {lab_pin.sym} 20 5270 0 1 {name=p369 lab=D3_5b}
C {lab_pin.sym} 20 5330 0 1 {name=p370 lab=D3_5c}
C {lab_pin.sym} 20 5300 0 1 {name=p371 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 5280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5450 0 0 {name=MD3_5D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 5450 0 0 {name=p372 lab=VBN}
C {lab_pin.sym} 20 5420 0 1 {name=p373 lab=D3_5c}
C {lab_pin.sym} 20 5480 0 1 {name=p374 lab=SD3}
C {lab_pin.sym} 20 5450 0 1 {name=p375 lab=VSS}
T {DAC unit, 1 of 4 in series} 70 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5000 0 0 {name=MD3_6A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 5000 0 0 {name=p376 lab=VBN}
C {lab_pin.sym} 440 4970 0 1 {name=p377 lab=B}
C {lab_pin.sym} 440 5030 0 1 {name=p378 lab=D3_6a}
C {lab_pin.sym} 440 5000 0 1 {name=p379 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 490 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5150 0 0 {name=MD3_6B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 5150 0 0 {name=p380 lab=VBN}
C {lab_pin.sym} 440 5120 0 1 {name=p381 lab=D3_6a}
C {lab_pin.sym} 440 5180 0 1 {name=p382 lab=D3_6b}
C {lab_pin.sym} 440 5150 0 1 {name=p383 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5300 0 0 {name=MD3_6C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 5300 0 0 {name=p384 lab=VBN}
C {lab_pin.sym} 440 5270 0 1 {name=p385 lab=D3_6b}
C {lab_pin.sym} 440 5330 0 1 {name=p386 lab=D3_6c}
C {lab_pin.sym} 440 5300 0 1 {name=p387 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 5280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5450 0 0 {name=MD3_6D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 5450 0 0 {name=p388 lab=VBN}
C {lab_pin.sym} 440 5420 0 1 {name=p389 lab=D3_6c}
C {lab_pin.sym} 440 5480 0 1 {name=p390 lab=SD3}
C {lab_pin.sym} 440 5450 0 1 {name=p391 lab=VSS}
T {DAC unit, 1 of 4 in series} 490 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5000 0 0 {name=MD3_7A L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 5000 0 0 {name=p392 lab=VBN}
C {lab_pin.sym} 860 4970 0 1 {name=p393 lab=B}
C {lab_pin.sym} 860 5030 0 1 {name=p394 lab=D3_7a}
C {lab_pin.sym} 860 5000 0 1 {name=p395 lab=VSS}
T {DAC unit, four L18 in series give about 1.8 nA} 910 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5150 0 0 {name=MD3_7B L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 5150 0 0 {name=p396 lab=VBN}
C {lab_pin.sym} 860 5120 0 1 {name=p397 lab=D3_7a}
C {lab_pin.sym} 860 5180 0 1 {name=p398 lab=D3_7b}
C {lab_pin.sym} 860 5150 0 1 {name=p399 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5300 0 0 {name=MD3_7C L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 5300 0 0 {name=p400 lab=VBN}
C {lab_pin.sym} 860 5270 0 1 {name=p401 lab=D3_7b}
C {lab_pin.sym} 860 5330 0 1 {name=p402 lab=D3_7c}
C {lab_pin.sym} 860 5300 0 1 {name=p403 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 5280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5450 0 0 {name=MD3_7D L=18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 5450 0 0 {name=p404 lab=VBN}
C {lab_pin.sym} 860 5420 0 1 {name=p405 lab=D3_7c}
C {lab_pin.sym} 860 5480 0 1 {name=p406 lab=SD3}
C {lab_pin.sym} 860 5450 0 1 {name=p407 lab=VSS}
T {DAC unit, 1 of 4 in series} 910 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 4500 0 0 {name=MSD3 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 4500 0 0 {name=p408 lab=TRIM3}
C {lab_pin.sym} 2120 4470 0 1 {name=p409 lab=SD3}
C {lab_pin.sym} 2120 4530 0 1 {name=p410 lab=VSS}
C {lab_pin.sym} 2120 4500 0 1 {name=p411 lab=VSS}
T {group switch at the foot, so an open switch leaks through a stopped stack} 2170 4480 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 5800 0 0 0.2 0.2 {}
C {capa.sym} 0 5900 0 0 {name=Cw_A m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 5870 0 1 {name=p412 lab=A}
C {lab_pin.sym} 0 5930 0 1 {name=p413 lab=VSS}
T {wire-load estimate} 70 5880 0 0 0.2 0.2 {}
C {capa.sym} 200 5900 0 0 {name=Cw_B m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 5870 0 1 {name=p414 lab=B}
C {lab_pin.sym} 200 5930 0 1 {name=p415 lab=VSS}
T {wire-load estimate} 270 5880 0 0 0.2 0.2 {}
C {capa.sym} 400 5900 0 0 {name=Cw_OX m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 5870 0 1 {name=p416 lab=OX}
C {lab_pin.sym} 400 5930 0 1 {name=p417 lab=VSS}
T {wire-load estimate} 470 5880 0 0 0.2 0.2 {}
