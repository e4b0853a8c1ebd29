v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CAPACITIVE FEEDBACK} -2060 -560 0 0 0.3 0.3 {}
T {FIRST STAGE} -300 -480 0 0 0.3 0.3 {}
T {SECOND STAGE} -760 -480 0 0 0.3 0.3 {}
T {COMMON-MODE FEEDBACK} 880 -480 0 0 0.3 0.3 {}
T {START-UP AID} -760 440 0 0 0.3 0.3 {}
T {not connected in this cell} -1960 -768 0 0 0.2 0.2 {}
C {iopin.sym} -800 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -800 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -2060 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -2060 180 0 0 {name=p4 lab=INN}
C {opin.sym} -720 40 0 1 {name=p5 lab=OUTP}
C {opin.sym} 720 40 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -2000 -760 0 0 {name=p7 lab=VBP}
C {ipin.sym} -2000 -720 0 0 {name=p8 lab=VBN}
C {ipin.sym} -2000 -680 0 0 {name=p9 lab=VCM}
C {ipin.sym} -2000 -640 0 0 {name=p10 lab=SW_AMP2}
C {ipin.sym} -2000 -600 0 0 {name=p11 lab=SW_AMP2B}
N -800 -400 1360 -400 {lab=VDD}
N -800 300 1650 300 {lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} -1850 -220 1 1 {name=CINP[3:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N -2060 -220 -1880 -220 {lab=INP}
N -1820 -220 -860 -220 {lab=SP}
N -1740 -460 -860 -460 {lab=OUTN}
C {lab_pin.sym} -860 -220 0 1 {name=l1 lab=SP}
C {lab_pin.sym} -860 -460 0 1 {name=l2 lab=OUTN}
T {Cin, four 0.98 pF units set
Cin/Cf = 4, same unit as Cf
for ratio matching} -2040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1740 -340 2 1 {name=CFP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N -1740 -370 -1740 -460 {lab=OUTN}
N -1740 -310 -1740 -220 {lab=SP}
T {Cf, 0.98 pF; feeds back to
OUTN so the gain is positive} -1760 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1520 -390 0 0 {name=MRP2 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -1520 -290 2 1 {name=MRP1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -1500 -420 -1500 -460 {lab=OUTN}
N -1500 -360 -1500 -320 {lab=RP}
N -1500 -260 -1500 -220 {lab=SP}
N -1540 -390 -1580 -390 {lab=OUTN}
N -1580 -390 -1580 -460 {lab=OUTN}
N -1540 -290 -1580 -290 {lab=SP}
N -1580 -290 -1580 -220 {lab=SP}
C {lab_wire.sym} -1500 -340 0 0 {name=l3 lab=RP}
C {lab_pin.sym} -1500 -390 0 1 {name=l4 lab=OUTN}
C {lab_pin.sym} -1500 -290 0 1 {name=l5 lab=SP}
T {back-to-back leakage element;
0.1 TOhm at tt, about 1 TOhm
at ff 70 C. MRP2 is the second
half of the series pair,
symmetric around RP} -1560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1280 -340 0 0 {name=MSP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -1260 -370 -1260 -460 {lab=OUTN}
N -1260 -310 -1260 -220 {lab=SP}
C {lab_pin.sym} -1300 -340 0 0 {name=l6 lab=SW_AMP2}
C {lab_pin.sym} -1260 -340 0 1 {name=l7 lab=VSS}
T {minimum switch to keep
charge injection small} -1300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -340 2 1 {name=MSPB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -980 -370 -980 -460 {lab=OUTN}
N -980 -310 -980 -220 {lab=SP}
C {lab_pin.sym} -1020 -340 0 0 {name=l8 lab=SW_AMP2B}
C {lab_pin.sym} -980 -340 0 1 {name=l9 lab=VDD}
T {complementary half cancels
part of the injected charge} -1060 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -1850 180 1 1 {name=CINN[3:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N -2060 180 -1880 180 {lab=INN}
N -1820 180 -860 180 {lab=SN}
N -1740 -60 -860 -60 {lab=OUTP}
C {lab_pin.sym} -860 180 0 1 {name=l10 lab=SN}
C {lab_pin.sym} -860 -60 0 1 {name=l11 lab=OUTP}
T {matches CINP} -2040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1740 60 2 1 {name=CFN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N -1740 30 -1740 -60 {lab=OUTP}
N -1740 90 -1740 180 {lab=SN}
T {Cf, 0.98 pF, mirror of CFP} -1760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1520 10 0 0 {name=MRN2 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -1520 110 2 1 {name=MRN1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -1500 -20 -1500 -60 {lab=OUTP}
N -1500 40 -1500 80 {lab=RN}
N -1500 140 -1500 180 {lab=SN}
N -1540 10 -1580 10 {lab=OUTP}
N -1580 10 -1580 -60 {lab=OUTP}
N -1540 110 -1580 110 {lab=SN}
N -1580 110 -1580 180 {lab=SN}
C {lab_wire.sym} -1500 60 0 0 {name=l12 lab=RN}
C {lab_pin.sym} -1500 10 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} -1500 110 0 1 {name=l14 lab=SN}
T {MRN1 matches MRP1,
MRN2 matches MRP2} -1560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1280 60 0 0 {name=MSN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -1260 30 -1260 -60 {lab=OUTP}
N -1260 90 -1260 180 {lab=SN}
C {lab_pin.sym} -1300 60 0 0 {name=l15 lab=SW_AMP2}
C {lab_pin.sym} -1260 60 0 1 {name=l16 lab=VSS}
T {matches MSP} -1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 60 2 1 {name=MSNB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -980 30 -980 -60 {lab=OUTP}
N -980 90 -980 180 {lab=SN}
C {lab_pin.sym} -1020 60 0 0 {name=l17 lab=SW_AMP2B}
C {lab_pin.sym} -980 60 0 1 {name=l18 lab=VDD}
T {matches MSPB} -1060 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -200 -280 0 1 {name=M3 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=M4 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -220 -310 -220 -400 {lab=VDD}
N 220 -310 220 -400 {lab=VDD}
N -180 -280 0 -280 {lab=CMFB}
N 0 -280 180 -280 {lab=CMFB}
N 0 -280 0 -230 {lab=CMFB}
C {lab_pin.sym} 0 -230 0 0 {name=l19 lab=CMFB}
C {lab_pin.sym} -220 -280 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 220 -280 0 1 {name=l21 lab=VDD}
T {load, long so its mismatch
adds little offset} -250 -240 0 1 0.2 0.2 {}
T {matches M3} 250 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 0 0 0 {name=M1 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 1 {name=M2 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -220 -250 -220 -140 {lab=X1}
N -220 -140 -220 -30 {lab=X1}
N 220 -250 220 -140 {lab=X2}
N 220 -140 220 -30 {lab=X2}
C {lab_wire.sym} -220 -80 0 0 {name=l22 lab=X1}
C {lab_wire.sym} 220 -80 0 0 {name=l23 lab=X2}
N -220 30 -220 80 {lab=TAIL}
N -220 80 220 80 {lab=TAIL}
N 220 80 220 30 {lab=TAIL}
C {lab_wire.sym} -100 80 0 0 {name=l24 lab=TAIL}
C {lab_pin.sym} -260 0 0 0 {name=l25 lab=SP}
C {lab_pin.sym} 260 0 0 1 {name=l26 lab=SN}
C {lab_pin.sym} -220 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=VSS}
T {input pair, 32 um2
for about 0.8 mV sigma} -190 30 0 0 0.2 0.2 {}
T {matches M1} 190 30 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 170 0 0 {name=M0[1:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 0 80 0 140 {lab=TAIL}
N 0 200 0 300 {lab=VSS}
C {lab_pin.sym} -40 170 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 0 170 0 1 {name=l30 lab=VSS}
T {two bias units, 50 nA tail} 30 210 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -520 -140 0 1 {name=M5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 520 -140 0 0 {name=M6 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -220 -140 -380 -140 {lab=X1}
N -380 -140 -500 -140 {lab=X1}
N 220 -140 380 -140 {lab=X2}
N 380 -140 500 -140 {lab=X2}
N -540 -170 -540 -400 {lab=VDD}
N 540 -170 540 -400 {lab=VDD}
C {lab_pin.sym} -540 -140 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 540 -140 0 1 {name=l32 lab=VDD}
T {wide and short for gm
in weak inversion} -570 -100 0 1 0.2 0.2 {}
T {matches M5} 570 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -50 0 0 {name=CCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -50 0 1 {name=CCN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N -380 -140 -380 -80 {lab=X1}
N -380 -20 -380 40 {lab=OUTP}
N -380 40 -540 40 {lab=OUTP}
N 380 -140 380 -80 {lab=X2}
N 380 -20 380 40 {lab=OUTN}
N 380 40 540 40 {lab=OUTN}
T {Miller capacitor,
0.98 pF for phase
margin with the
4 MOhm source} -395 -20 0 1 0.2 0.2 {}
T {matches CCP} 395 -20 0 0 0.2 0.2 {}
N -540 -110 -540 40 {lab=OUTP}
N -540 40 -540 140 {lab=OUTP}
N -720 40 -540 40 {lab=OUTP}
N 540 -110 540 40 {lab=OUTN}
N 540 40 540 140 {lab=OUTN}
N 720 40 540 40 {lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} -560 170 0 0 {name=M7[3:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 560 170 0 1 {name=M8[3:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -540 200 -540 300 {lab=VSS}
N 540 200 540 300 {lab=VSS}
C {lab_pin.sym} -580 170 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 580 170 0 1 {name=l34 lab=VBN}
C {lab_pin.sym} -540 170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 170 0 0 {name=l36 lab=VSS}
T {four bias units, 100 nA
pushes the output pole
past the loop crossover} -510 210 0 0 0.2 0.2 {}
T {matches M7} 510 210 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -280 0 0 {name=M12 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 920 -310 920 -400 {lab=VDD}
N 880 -280 880 -200 {lab=CMD}
N 880 -200 920 -200 {lab=CMD}
N 920 -250 920 -200 {lab=CMD}
N 920 -200 920 -30 {lab=CMD}
C {lab_pin.sym} 920 -280 0 1 {name=l37 lab=VDD}
C {lab_wire.sym} 920 -120 0 0 {name=l38 lab=CMD}
T {dummy diode keeps both
pair drains alike} 950 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -280 0 0 {name=M11 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 1360 -310 1360 -400 {lab=VDD}
N 1320 -280 1320 -200 {lab=CMFB}
N 1320 -200 1360 -200 {lab=CMFB}
N 1360 -250 1360 -200 {lab=CMFB}
N 1360 -200 1360 -120 {lab=CMFB}
N 1220 -120 1360 -120 {lab=CMFB}
N 1360 -120 1500 -120 {lab=CMFB}
N 1220 -120 1220 -30 {lab=CMFB}
N 1500 -120 1500 -30 {lab=CMFB}
C {lab_pin.sym} 1360 -280 0 1 {name=l39 lab=VDD}
C {lab_wire.sym} 1440 -120 0 0 {name=l40 lab=CMFB}
T {diode, same size as M3
so the loads copy it 1:1} 1390 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M14 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 1 {name=M13 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=M15 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 1 {name=M16 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 880 0 0 0 {name=l41 lab=VCM}
C {lab_pin.sym} 1260 0 0 1 {name=l42 lab=OUTP}
C {lab_pin.sym} 1460 0 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 1840 0 0 1 {name=l44 lab=VCM}
C {lab_pin.sym} 920 0 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1500 0 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=l48 lab=VSS}
N 1800 -30 1800 -120 {lab=CMD}
C {lab_pin.sym} 1800 -120 0 1 {name=l49 lab=CMD}
T {reference side of the
first sense pair} 880 95 0 1 0.2 0.2 {}
T {senses OUTP
against VCM} 1190 40 0 1 0.2 0.2 {}
T {senses OUTN
against VCM} 1530 40 0 0 0.2 0.2 {}
T {reference side of the
second sense pair} 1840 40 0 0 0.2 0.2 {}
N 920 30 920 80 {lab=CTA}
N 920 80 1220 80 {lab=CTA}
N 1220 80 1220 30 {lab=CTA}
N 1500 30 1500 80 {lab=CTB}
N 1500 80 1800 80 {lab=CTB}
N 1800 80 1800 30 {lab=CTB}
C {lab_wire.sym} 1000 80 0 0 {name=l50 lab=CTA}
C {lab_wire.sym} 1580 80 0 0 {name=l51 lab=CTB}
C {sky130_fd_pr/nfet_01v8.sym} 1050 170 0 0 {name=M17 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1670 170 0 1 {name=M18 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1070 80 1070 140 {lab=CTA}
N 1070 200 1070 300 {lab=VSS}
N 1650 80 1650 140 {lab=CTB}
N 1650 200 1650 300 {lab=VSS}
C {lab_pin.sym} 1030 170 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 1690 170 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 1070 170 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1650 170 0 0 {name=l55 lab=VSS}
T {one bias unit per sense pair} 1100 210 0 0 0.2 0.2 {}
T {ANTENNA DIODES} -1420 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} -1380 330 0 0 {name=DSP model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N -1380 300 -1380 280 {lab=SW_AMP2}
C {lab_pin.sym} -1380 280 0 0 {name=l80 lab=SW_AMP2}
N -1380 360 -1380 380 {lab=VSS}
C {lab_pin.sym} -1380 380 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/diode.sym} -1260 330 0 0 {name=DSN model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N -1260 300 -1260 280 {lab=SW_AMP2}
C {lab_pin.sym} -1260 280 0 0 {name=l82 lab=SW_AMP2}
N -1260 360 -1260 380 {lab=VSS}
C {lab_pin.sym} -1260 380 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/diode.sym} -1140 330 0 0 {name=DSPB model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N -1140 300 -1140 280 {lab=SW_AMP2B}
C {lab_pin.sym} -1140 280 0 0 {name=l84 lab=SW_AMP2B}
N -1140 360 -1140 380 {lab=VSS}
C {lab_pin.sym} -1140 380 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/diode.sym} -1020 330 0 0 {name=DSNB model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N -1020 300 -1020 280 {lab=SW_AMP2B}
C {lab_pin.sym} -1020 280 0 0 {name=l86 lab=SW_AMP2B}
N -1020 360 -1020 380 {lab=VSS}
C {lab_pin.sym} -1020 380 0 0 {name=l87 lab=VSS}
T {one on each switch gate lane in each half,
since the lanes reach no diffusion in the block;
0.45 x 0.45 um, the kit's smallest, clears
the antenna check} -1420 400 0 0 0.2 0.2 {}

T {one bias unit per sense pair} 1620 210 0 1 0.2 0.2 {}

T {With outputs and inputs at VSS the pair and both stages are off and stay off.
A weak pull on X1 and X2 during every settle window turns the second stage on.} -760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 600 0 0 {name=MKA L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -560 720 0 0 {name=MKSA L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -540 570 -540 550 {lab=X1}
N -540 630 -540 690 {lab=KA}
N -540 750 -540 780 {lab=VSS}
C {lab_pin.sym} -540 550 0 1 {name=l56 lab=X1}
C {lab_wire.sym} -540 660 0 0 {name=l57 lab=KA}
C {lab_pin.sym} -540 780 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} -580 600 0 0 {name=l59 lab=SW_AMP2}
C {lab_pin.sym} -580 720 0 0 {name=l60 lab=VBN}
C {lab_pin.sym} -540 600 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} -540 720 0 1 {name=l62 lab=VSS}
T {minimum switch, closed
with the settle switches} -510 630 0 0 0.2 0.2 {}
T {about 5 nA, a fifth of a bias
unit; the CMFB absorbs it} -510 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 600 0 1 {name=MKB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 40 720 0 1 {name=MKSB L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 20 570 20 550 {lab=X2}
N 20 630 20 690 {lab=KB}
N 20 750 20 780 {lab=VSS}
C {lab_pin.sym} 20 550 0 0 {name=l63 lab=X2}
C {lab_wire.sym} 20 660 0 0 {name=l64 lab=KB}
C {lab_pin.sym} 20 780 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 60 600 0 1 {name=l66 lab=SW_AMP2}
C {lab_pin.sym} 60 720 0 1 {name=l67 lab=VBN}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l69 lab=VSS}
T {matches MKA} -10 630 0 1 0.2 0.2 {}
T {matches MKSA; their mismatch leaves
under 1 mV at the output} -10 750 0 1 0.2 0.2 {}

C {sky130_fd_pr/diode.sym} -700 660 0 0 {name=DKA model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N -700 630 -700 610 {lab=SW_AMP2}
C {lab_pin.sym} -700 610 0 0 {name=l88 lab=SW_AMP2}
N -700 690 -700 710 {lab=VSS}
C {lab_pin.sym} -700 710 0 0 {name=l89 lab=VSS}
T {antenna diode} -760 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 180 660 0 0 {name=DKB model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
N 180 630 180 610 {lab=SW_AMP2}
C {lab_pin.sym} 180 610 0 0 {name=l90 lab=SW_AMP2}
N 180 690 180 710 {lab=VSS}
C {lab_pin.sym} 180 710 0 0 {name=l91 lab=VSS}
T {matches DKA} 150 730 0 0 0.2 0.2 {}
