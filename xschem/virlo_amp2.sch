v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -400 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=VCM}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=SW_AMP2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=SW_AMP2B}
T {CAPACITIVE FEEDBACK} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CINP1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=p12 lab=SP}
C {lab_pin.sym} 0 -270 0 1 {name=p13 lab=INP}
T {Cin half, 0.98 pF unit; two units set Cin/Cf = 2} 70 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 0 0 {name=CINP2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=p14 lab=SP}
C {lab_pin.sym} 420 -270 0 1 {name=p15 lab=INP}
T {Cin half, same unit as Cf for ratio matching} 490 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -300 0 0 {name=CINN1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 1 {name=p16 lab=SN}
C {lab_pin.sym} 840 -270 0 1 {name=p17 lab=INN}
T {Cin half, 0.98 pF unit} 910 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -300 0 0 {name=CINN2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=p18 lab=SN}
C {lab_pin.sym} 1260 -270 0 1 {name=p19 lab=INN}
T {Cin half, same unit as Cf} 1330 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -300 0 0 {name=CFP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -330 0 1 {name=p20 lab=SP}
C {lab_pin.sym} 1680 -270 0 1 {name=p21 lab=OUTN}
T {Cf, 0.98 pF; feeds back to OUTN so the gain is positive} 1750 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -300 0 0 {name=CFN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=p22 lab=SN}
C {lab_pin.sym} 2100 -270 0 1 {name=p23 lab=OUTP}
T {Cf, 0.98 pF, mirror of CFP} 2170 -320 0 0 0.2 0.2 {}
T {PSEUDO-RESISTORS AND SETTLE SWITCHES} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MRP1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -60 0 0 {name=p24 lab=SP}
C {lab_pin.sym} 20 -30 0 1 {name=p25 lab=RP}
C {lab_pin.sym} 20 -90 0 1 {name=p26 lab=SP}
C {lab_pin.sym} 20 -60 0 1 {name=p27 lab=SP}
T {back-to-back leakage element; 0.1 TOhm at tt, about 1 TOhm at ff 70 C} 70 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -60 0 0 {name=MRP2 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -60 0 0 {name=p28 lab=OUTN}
C {lab_pin.sym} 440 -30 0 1 {name=p29 lab=RP}
C {lab_pin.sym} 440 -90 0 1 {name=p30 lab=OUTN}
C {lab_pin.sym} 440 -60 0 1 {name=p31 lab=OUTN}
T {second half of the series pair, symmetric around RP} 490 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -60 0 0 {name=MRN1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -60 0 0 {name=p32 lab=SN}
C {lab_pin.sym} 860 -30 0 1 {name=p33 lab=RN}
C {lab_pin.sym} 860 -90 0 1 {name=p34 lab=SN}
C {lab_pin.sym} 860 -60 0 1 {name=p35 lab=SN}
T {matches MRP1} 910 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -60 0 0 {name=MRN2 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -60 0 0 {name=p36 lab=OUTP}
C {lab_pin.sym} 1280 -30 0 1 {name=p37 lab=RN}
C {lab_pin.sym} 1280 -90 0 1 {name=p38 lab=OUTP}
C {lab_pin.sym} 1280 -60 0 1 {name=p39 lab=OUTP}
T {matches MRP2} 1330 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MSP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 120 0 0 {name=p40 lab=SW_AMP2}
C {lab_pin.sym} 20 90 0 1 {name=p41 lab=OUTN}
C {lab_pin.sym} 20 150 0 1 {name=p42 lab=SP}
C {lab_pin.sym} 20 120 0 1 {name=p43 lab=VSS}
T {minimum switch to keep charge injection small} 70 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 120 0 0 {name=MSPB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 120 0 0 {name=p44 lab=SW_AMP2B}
C {lab_pin.sym} 440 150 0 1 {name=p45 lab=OUTN}
C {lab_pin.sym} 440 90 0 1 {name=p46 lab=SP}
C {lab_pin.sym} 440 120 0 1 {name=p47 lab=VDD}
T {complementary half cancels part of the injected charge} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 120 0 0 {name=MSN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 120 0 0 {name=p48 lab=SW_AMP2}
C {lab_pin.sym} 860 90 0 1 {name=p49 lab=OUTP}
C {lab_pin.sym} 860 150 0 1 {name=p50 lab=SN}
C {lab_pin.sym} 860 120 0 1 {name=p51 lab=VSS}
T {matches MSP} 910 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 120 0 0 {name=MSNB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 120 0 0 {name=p52 lab=SW_AMP2B}
C {lab_pin.sym} 1280 150 0 1 {name=p53 lab=OUTP}
C {lab_pin.sym} 1280 90 0 1 {name=p54 lab=SN}
C {lab_pin.sym} 1280 120 0 1 {name=p55 lab=VDD}
T {matches MSPB} 1330 100 0 0 0.2 0.2 {}
T {FIRST STAGE} -400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M3 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 320 0 0 {name=p56 lab=CMFB}
C {lab_pin.sym} 20 350 0 1 {name=p57 lab=X1}
C {lab_pin.sym} 20 290 0 1 {name=p58 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=p59 lab=VDD}
T {load, long so its mismatch adds little offset} 70 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=M4 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 320 0 0 {name=p60 lab=CMFB}
C {lab_pin.sym} 440 350 0 1 {name=p61 lab=X2}
C {lab_pin.sym} 440 290 0 1 {name=p62 lab=VDD}
C {lab_pin.sym} 440 320 0 1 {name=p63 lab=VDD}
T {matches M3} 490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M1 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 520 0 0 {name=p64 lab=SP}
C {lab_pin.sym} 20 490 0 1 {name=p65 lab=X1}
C {lab_pin.sym} 20 550 0 1 {name=p66 lab=TAIL}
C {lab_pin.sym} 20 520 0 1 {name=p67 lab=VSS}
T {input pair, 32 um2 for about 0.8 mV sigma} 70 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M2 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 400 520 0 0 {name=p68 lab=SN}
C {lab_pin.sym} 440 490 0 1 {name=p69 lab=X2}
C {lab_pin.sym} 440 550 0 1 {name=p70 lab=TAIL}
C {lab_pin.sym} 440 520 0 1 {name=p71 lab=VSS}
T {matches M1} 490 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M0 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=2}
C {lab_pin.sym} -20 720 0 0 {name=p72 lab=VBN}
C {lab_pin.sym} 20 690 0 1 {name=p73 lab=TAIL}
C {lab_pin.sym} 20 750 0 1 {name=p74 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=p75 lab=VSS}
T {two bias units, 50 nA tail} 70 700 0 0 0.2 0.2 {}
T {SECOND STAGE} 840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=M5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 320 0 0 {name=p76 lab=X1}
C {lab_pin.sym} 860 350 0 1 {name=p77 lab=OUTP}
C {lab_pin.sym} 860 290 0 1 {name=p78 lab=VDD}
C {lab_pin.sym} 860 320 0 1 {name=p79 lab=VDD}
T {wide and short for gm in weak inversion} 910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=M6 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 320 0 0 {name=p80 lab=X2}
C {lab_pin.sym} 1280 350 0 1 {name=p81 lab=OUTN}
C {lab_pin.sym} 1280 290 0 1 {name=p82 lab=VDD}
C {lab_pin.sym} 1280 320 0 1 {name=p83 lab=VDD}
T {matches M5} 1330 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=M7 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} 820 520 0 0 {name=p84 lab=VBN}
C {lab_pin.sym} 860 490 0 1 {name=p85 lab=OUTP}
C {lab_pin.sym} 860 550 0 1 {name=p86 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=p87 lab=VSS}
T {four bias units, 100 nA pushes the output pole past the loop crossover} 910 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=M8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} 1240 520 0 0 {name=p88 lab=VBN}
C {lab_pin.sym} 1280 490 0 1 {name=p89 lab=OUTN}
C {lab_pin.sym} 1280 550 0 1 {name=p90 lab=VSS}
C {lab_pin.sym} 1280 520 0 1 {name=p91 lab=VSS}
T {matches M7} 1330 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 720 0 0 {name=CCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 690 0 1 {name=p92 lab=X1}
C {lab_pin.sym} 840 750 0 1 {name=p93 lab=OUTP}
T {Miller capacitor, 0.98 pF for phase margin with the 4 MOhm source} 910 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 720 0 0 {name=CCN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=p94 lab=X2}
C {lab_pin.sym} 1260 750 0 1 {name=p95 lab=OUTN}
T {matches CCP} 1330 700 0 0 0.2 0.2 {}
T {COMMON-MODE FEEDBACK} 1680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 320 0 0 {name=M11 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 320 0 0 {name=p96 lab=CMFB}
C {lab_pin.sym} 1700 350 0 1 {name=p97 lab=CMFB}
C {lab_pin.sym} 1700 290 0 1 {name=p98 lab=VDD}
C {lab_pin.sym} 1700 320 0 1 {name=p99 lab=VDD}
T {diode, same size as M3 so the loads copy it 1:1} 1750 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=M12 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 320 0 0 {name=p100 lab=CMD}
C {lab_pin.sym} 2120 350 0 1 {name=p101 lab=CMD}
C {lab_pin.sym} 2120 290 0 1 {name=p102 lab=VDD}
C {lab_pin.sym} 2120 320 0 1 {name=p103 lab=VDD}
T {dummy diode keeps both pair drains alike} 2170 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=M13 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 520 0 0 {name=p104 lab=OUTP}
C {lab_pin.sym} 1700 490 0 1 {name=p105 lab=CMFB}
C {lab_pin.sym} 1700 550 0 1 {name=p106 lab=CTA}
C {lab_pin.sym} 1700 520 0 1 {name=p107 lab=VSS}
T {senses OUTP against VCM} 1750 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M14 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 520 0 0 {name=p108 lab=VCM}
C {lab_pin.sym} 2120 490 0 1 {name=p109 lab=CMD}
C {lab_pin.sym} 2120 550 0 1 {name=p110 lab=CTA}
C {lab_pin.sym} 2120 520 0 1 {name=p111 lab=VSS}
T {reference side of the first sense pair} 2170 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=M15 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 720 0 0 {name=p112 lab=OUTN}
C {lab_pin.sym} 1700 690 0 1 {name=p113 lab=CMFB}
C {lab_pin.sym} 1700 750 0 1 {name=p114 lab=CTB}
C {lab_pin.sym} 1700 720 0 1 {name=p115 lab=VSS}
T {senses OUTN against VCM} 1750 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=M16 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 720 0 0 {name=p116 lab=VCM}
C {lab_pin.sym} 2120 690 0 1 {name=p117 lab=CMD}
C {lab_pin.sym} 2120 750 0 1 {name=p118 lab=CTB}
C {lab_pin.sym} 2120 720 0 1 {name=p119 lab=VSS}
T {reference side of the second sense pair} 2170 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 920 0 0 {name=M17 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 920 0 0 {name=p120 lab=VBN}
C {lab_pin.sym} 1700 890 0 1 {name=p121 lab=CTA}
C {lab_pin.sym} 1700 950 0 1 {name=p122 lab=VSS}
C {lab_pin.sym} 1700 920 0 1 {name=p123 lab=VSS}
T {one bias unit per sense pair} 1750 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 920 0 0 {name=M18 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 920 0 0 {name=p124 lab=VBN}
C {lab_pin.sym} 2120 890 0 1 {name=p125 lab=CTB}
C {lab_pin.sym} 2120 950 0 1 {name=p126 lab=VSS}
C {lab_pin.sym} 2120 920 0 1 {name=p127 lab=VSS}
T {one bias unit per sense pair} 2170 900 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 900 0 0 0.2 0.2 {}
C {capa.sym} 0 1060 0 0 {name=Cw_SP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1030 0 1 {name=p128 lab=SP}
C {lab_pin.sym} 0 1090 0 1 {name=p129 lab=VSS}
T {wire-load estimate} 70 1040 0 0 0.2 0.2 {}
C {capa.sym} 200 1060 0 0 {name=Cw_SN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1030 0 1 {name=p130 lab=SN}
C {lab_pin.sym} 200 1090 0 1 {name=p131 lab=VSS}
T {wire-load estimate} 270 1040 0 0 0.2 0.2 {}
C {capa.sym} 400 1060 0 0 {name=Cw_X1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1030 0 1 {name=p132 lab=X1}
C {lab_pin.sym} 400 1090 0 1 {name=p133 lab=VSS}
T {wire-load estimate} 470 1040 0 0 0.2 0.2 {}
C {capa.sym} 600 1060 0 0 {name=Cw_X2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1030 0 1 {name=p134 lab=X2}
C {lab_pin.sym} 600 1090 0 1 {name=p135 lab=VSS}
T {wire-load estimate} 670 1040 0 0 0.2 0.2 {}
C {capa.sym} 800 1060 0 0 {name=Cw_OUTP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1030 0 1 {name=p136 lab=OUTP}
C {lab_pin.sym} 800 1090 0 1 {name=p137 lab=VSS}
T {wire-load estimate} 870 1040 0 0 0.2 0.2 {}
C {capa.sym} 1000 1060 0 0 {name=Cw_OUTN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1030 0 1 {name=p138 lab=OUTN}
C {lab_pin.sym} 1000 1090 0 1 {name=p139 lab=VSS}
T {wire-load estimate} 1070 1040 0 0 0.2 0.2 {}
T {START-UP AID} -400 1160 0 0 0.2 0.2 {}
T {With outputs and inputs at VSS the pair and both stages are off and stay off. A weak pull on X1 and X2 during every settle window turns the second stage on.} -400 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MKA L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1270 0 1 {name=s1 lab=X1}
C {lab_pin.sym} -20 1300 0 0 {name=s2 lab=SW_AMP2}
C {lab_pin.sym} 20 1330 0 1 {name=s3 lab=KA}
C {lab_pin.sym} 20 1300 0 1 {name=s4 lab=VSS}
T {minimum switch, closed with the settle switches} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MKB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 440 1270 0 1 {name=s5 lab=X2}
C {lab_pin.sym} 400 1300 0 0 {name=s6 lab=SW_AMP2}
C {lab_pin.sym} 440 1330 0 1 {name=s7 lab=KB}
C {lab_pin.sym} 440 1300 0 1 {name=s8 lab=VSS}
T {matches MKA} 360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MKSA L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 860 1270 0 1 {name=s9 lab=KA}
C {lab_pin.sym} 820 1300 0 0 {name=s10 lab=VBN}
C {lab_pin.sym} 860 1330 0 1 {name=s11 lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=s12 lab=VSS}
T {about 5 nA, a fifth of a bias unit; the CMFB absorbs it} 780 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=MKSB L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1270 0 1 {name=s13 lab=KB}
C {lab_pin.sym} 1240 1300 0 0 {name=s14 lab=VBN}
C {lab_pin.sym} 1280 1330 0 1 {name=s15 lab=VSS}
C {lab_pin.sym} 1280 1300 0 1 {name=s16 lab=VSS}
T {matches MKSA; their mismatch leaves under 1 mV at the output} 1200 1350 0 0 0.2 0.2 {}
