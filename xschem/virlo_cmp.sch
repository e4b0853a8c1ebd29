v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -640 -80 0 0 {name=p3 lab=INP}
C {ipin.sym} 240 -80 0 1 {name=p4 lab=INN}
C {ipin.sym} 1660 80 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} 1460 80 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} 1260 80 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} 1060 80 0 0 {name=p8 lab=TRIM0}
C {opin.sym} 2760 -160 0 0 {name=p9 lab=OUT}
C {ipin.sym} 620 -400 0 0 {name=p10 lab=VBP}
C {ipin.sym} -640 -150 0 0 {name=p11 lab=EN}
T {INPUT PAIR AND LATCHING LOAD} -480 -760 0 0 0.3 0.3 {}
T {THRESHOLD DAC} 640 -760 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 1960 -760 0 0 0.3 0.3 {}

N -700 -600 2700 -600 {lab=VDD}
N -700 200 2700 200 {lab=VSS}

N -400 -600 -400 -530 {lab=VDD}
N -400 -470 -400 -430 {}
N -400 -370 -400 -330 {}
N -400 -270 -400 -220 {lab=A}
N -440 -500 -440 -400 {lab=A}
N -440 -400 -440 -300 {lab=A}
N -440 -300 -440 -220 {lab=A}
N -440 -220 -400 -220 {lab=A}
N -400 -220 -300 -220 {lab=A}
N -300 -220 -220 -220 {lab=A}
N -220 -220 -120 -220 {lab=A}
N -120 -220 -120 -110 {lab=A}
C {sky130_fd_pr/pfet_01v8.sym} -420 -500 0 0 {name=MLA1 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -420 -400 0 0 {name=MLA2 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -420 -300 0 0 {name=MLA3 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -400 -500 -370 -500 {lab=VDD}
N -400 -400 -370 -400 {lab=VDD}
N -400 -300 -370 -300 {lab=VDD}
C {lab_pin.sym} -370 -500 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -370 -400 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -370 -300 0 1 {name=l3 lab=VDD}
T {diode stack: three L 19.9 units in
series put the loads in strong
inversion, so all four stacks add
about 0.28 mV of offset sigma; the kit's
W 0.42 model fails at L 20 at ss} -480 -675 0 0 0.2 0.2 {}

N -220 -600 -220 -530 {lab=VDD}
N -220 -470 -220 -430 {}
N -220 -370 -220 -330 {}
N -220 -270 -220 -220 {lab=A}
N -180 -500 -180 -400 {lab=B}
N -180 -400 -180 -300 {lab=B}
N -180 -300 -180 -170 {lab=B}
N -180 -170 120 -170 {lab=B}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 1 {name=MXA1 L=19.1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 1 {name=MXA2 L=19.1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 1 {name=MXA3 L=19.1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N -220 -500 -250 -500 {lab=VDD}
N -220 -400 -250 -400 {lab=VDD}
N -220 -300 -250 -300 {lab=VDD}
C {lab_pin.sym} -250 -500 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -250 -400 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -250 -300 0 0 {name=l6 lab=VDD}
T {cross pair, L 19.1 against the
diodes' 19.9: 4% stronger, which
gives the latch a small hysteresis} -150 -560 0 0 0.2 0.2 {}

N 220 -600 220 -530 {lab=VDD}
N 220 -470 220 -430 {}
N 220 -370 220 -330 {}
N 220 -270 220 -220 {lab=B}
N 180 -500 180 -400 {lab=A}
N 180 -400 180 -300 {lab=A}
N 180 -300 180 -140 {lab=A}
N 180 -140 -120 -140 {lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MXB1 L=19.1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MXB2 L=19.1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MXB3 L=19.1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 220 -500 250 -500 {lab=VDD}
N 220 -400 250 -400 {lab=VDD}
N 220 -300 250 -300 {lab=VDD}
C {lab_pin.sym} 250 -500 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 250 -400 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 250 -300 0 1 {name=l9 lab=VDD}

N 400 -600 400 -530 {lab=VDD}
N 400 -470 400 -430 {}
N 400 -370 400 -330 {}
N 400 -270 400 -220 {lab=B}
N 440 -500 440 -400 {lab=B}
N 440 -400 440 -300 {lab=B}
N 440 -300 440 -220 {lab=B}
N 120 -220 220 -220 {lab=B}
N 220 -220 300 -220 {lab=B}
N 300 -220 400 -220 {lab=B}
N 400 -220 1980 -220 {lab=B}
N 120 -220 120 -110 {lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 420 -500 0 1 {name=MLB1 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 420 -400 0 1 {name=MLB2 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 1 {name=MLB3 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 400 -500 370 -500 {lab=VDD}
N 400 -400 370 -400 {lab=VDD}
N 400 -300 370 -300 {lab=VDD}
C {lab_pin.sym} 370 -500 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 370 -400 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 370 -300 0 0 {name=l12 lab=VDD}
T {mirror of the
A side} 470 -560 0 0 0.2 0.2 {}
C {lab_wire.sym} -120 -220 0 0 {name=l13 lab=A}
C {lab_wire.sym} 120 -220 0 1 {name=l14 lab=B}

N -160 -80 -560 -80 {lab=INP}
N -560 -80 -640 -80 {lab=INP}
N 160 -80 240 -80 {lab=INN}
N -560 -120 -560 -80 {lab=INP}
N -560 -180 -560 -600 {lab=VDD}
N -560 -150 -530 -150 {lab=VDD}
N -600 -150 -640 -150 {lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} -580 -150 0 0 {name=MINUP L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -530 -150 0 1 {name=l56 lab=VDD}
T {MINUP pulls INP to VDD with
EN low, so AMP2's outputs are
defined while it is off. L 1
leaks under 0.1 pA at ff, 70 C
with EN high, and its 0.3 fF
beside MI1's 0.75 pF of gate
moves neither trip nor noise} -700 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -80 0 0 {name=MI1 L=8 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 140 -80 0 1 {name=MI2 L=8 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -120 -80 -90 -80 {lab=VSS}
N 120 -80 90 -80 {lab=VSS}
C {lab_pin.sym} -90 -80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 90 -80 0 0 {name=l16 lab=VSS}
T {input pair in weak inversion,
224 um2 each for 0.31 mV sigma} -480 100 0 0 0.2 0.2 {}
T {matches MI1} 180 -50 0 0 0.2 0.2 {}
N -120 -50 -120 -20 {lab=TAIL}
N 120 -50 120 -20 {lab=TAIL}
N -120 -20 0 -20 {lab=TAIL}
N 0 -20 120 -20 {lab=TAIL}
N 0 -20 0 10 {lab=TAIL}
C {lab_wire.sym} 0 -20 0 0 {name=l17 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} -20 40 0 0 {name=MT[13:0] L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -40 40 -40 140 {lab=VBD}
N -40 140 660 140 {lab=VBD}
N 660 -10 660 140 {lab=VBD}
N 0 70 0 200 {lab=VSS}
N 0 40 30 40 {lab=VSS}
C {lab_pin.sym} 30 40 0 1 {name=l18 lab=VSS}
T {tail copies MDIO like the DAC, so the
DAC-to-tail ratio is a count of matched
units and holds with mismatch; fourteen
L 10 units for 52 nA, each worth 1.95
L 20 units within 0.6% at every corner
at equal drain voltage} 70 20 0 0 0.2 0.2 {}

C {capa.sym} -300 -190 0 0 {name=Cw_A m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 -160 0 0 {name=l19 lab=VSS}
C {capa.sym} 300 -190 0 0 {name=Cw_B m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -160 0 0 {name=l20 lab=VSS}
T {wire-load estimates at 0.1 fF/um:
A runs to the output copies,
B along the DAC to them} -480 -150 0 0 0.2 0.2 {}

N 700 -600 700 -430 {lab=VDD}
N 660 -400 620 -400 {lab=VBP}
N 700 -370 700 -170 {lab=VBD}
N 700 -400 730 -400 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -400 0 0 {name=MREF L=17 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 730 -400 0 1 {name=l21 lab=VDD}
T {copies VBP at about 5 nA;
it sets the tail and the LSB
together, so its mismatch
moves no trip point} 730 -510 0 0 0.2 0.2 {}
N 660 -140 660 -190 {lab=VBD}
N 660 -190 700 -190 {lab=VBD}
N 660 -140 660 -10 {lab=VBD}
N 660 -10 1820 -10 {lab=VBD}
N 700 -110 700 200 {lab=VSS}
N 700 -140 730 -140 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -140 0 0 {name=MDIO[2:0] L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 730 -140 0 1 {name=l22 lab=VSS}
C {lab_wire.sym} 660 -10 0 1 {name=l23 lab=VBD}
T {three units as a
diode, one LSB each} 480 40 0 0 0.2 0.2 {}
C {capa.sym} 1820 20 0 0 {name=Cw_VBD m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 50 0 0 {name=l24 lab=VSS}
T {wire-load estimate,
VBD runs along the DAC} 1850 60 0 0 0.2 0.2 {}

N 840 -170 840 -220 {lab=B}
N 800 -140 800 -10 {lab=VBD}
N 840 -110 840 20 {lab=SPED}
N 840 20 840 50 {lab=SPED}
N 840 -140 870 -140 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -140 0 0 {name=MPED[4:0] L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 870 -140 0 1 {name=l25 lab=VSS}
N 980 -180 980 -220 {lab=B}
N 980 -120 980 -110 {}
N 980 -50 980 20 {lab=SPED}
N 980 20 840 20 {lab=SPED}
N 940 -150 940 -80 {lab=VBD}
N 940 -80 940 -10 {lab=VBD}
N 980 -150 1010 -150 {lab=VSS}
N 980 -80 1010 -80 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -150 0 0 {name=MPEDH1 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 960 -80 0 0 {name=MPEDH2 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1010 -150 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1010 -80 0 1 {name=l27 lab=VSS}
C {lab_wire.sym} 840 20 0 0 {name=l28 lab=SPED}
T {pedestal of 5.5 LSB: MPED and the
series pair MPEDH, half an LSB,
keep the first step under 1.6 dB} 780 -320 0 0 0.2 0.2 {}
N 800 80 760 80 {lab=VDD}
N 840 110 840 200 {lab=VSS}
N 840 80 860 80 {lab=VSS}
N 860 80 860 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 80 0 0 {name=MSPED L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 760 80 0 0 {name=l29 lab=VDD}

T {one W 1, L 20 unit per LSB, each its own
instance so that every unit draws its own
mismatch; L 20 is the model's limit} 1100 -320 0 0 0.2 0.2 {}
N 1140 -170 1140 -220 {lab=B}
N 1100 -140 1100 -10 {lab=VBD}
N 1140 -110 1140 50 {}
N 1140 -140 1170 -140 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -140 0 0 {name=MD0 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1170 -140 0 1 {name=l31 lab=VSS}
T {bit 0} 1100 -260 0 0 0.2 0.2 {}
N 1100 80 1060 80 {lab=TRIM0}
N 1140 110 1140 200 {lab=VSS}
N 1140 80 1160 80 {lab=VSS}
N 1160 80 1160 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 80 0 0 {name=MSD0 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}

N 1340 -170 1340 -220 {lab=B}
N 1300 -140 1300 -10 {lab=VBD}
N 1340 -110 1340 50 {}
N 1340 -140 1370 -140 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -140 0 0 {name=MD1[1:0] L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1370 -140 0 1 {name=l33 lab=VSS}
T {bit 1} 1300 -260 0 0 0.2 0.2 {}
N 1300 80 1260 80 {lab=TRIM1}
N 1340 110 1340 200 {lab=VSS}
N 1340 80 1360 80 {lab=VSS}
N 1360 80 1360 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 80 0 0 {name=MSD1 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}

N 1540 -170 1540 -220 {lab=B}
N 1500 -140 1500 -10 {lab=VBD}
N 1540 -110 1540 50 {}
N 1540 -140 1570 -140 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -140 0 0 {name=MD2[3:0] L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1570 -140 0 1 {name=l35 lab=VSS}
T {bit 2} 1500 -260 0 0 0.2 0.2 {}
N 1500 80 1460 80 {lab=TRIM2}
N 1540 110 1540 200 {lab=VSS}
N 1540 80 1560 80 {lab=VSS}
N 1560 80 1560 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 80 0 0 {name=MSD2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}

N 1740 -170 1740 -220 {lab=B}
N 1700 -140 1700 -10 {lab=VBD}
N 1740 -110 1740 50 {}
N 1740 -140 1770 -140 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -140 0 0 {name=MD3[7:0] L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1770 -140 0 1 {name=l37 lab=VSS}
T {bit 3} 1700 -260 0 0 0.2 0.2 {}
N 1700 80 1660 80 {lab=TRIM3}
N 1740 110 1740 200 {lab=VSS}
N 1740 80 1760 80 {lab=VSS}
N 1760 80 1760 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 80 0 0 {name=MSD3 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {MSD0 to MSD3 switch each bit at its foot, so an open bit stops dead.
MSPED is held on to match them.} 760 230 0 0 0.2 0.2 {}

N 2020 -600 2020 -530 {lab=VDD}
N 2020 -470 2020 -430 {}
N 2020 -370 2020 -330 {}
N 2020 -270 2020 -100 {lab=OM}
N 2020 -100 2020 -70 {lab=OM}
N 1980 -500 1980 -400 {lab=B}
N 1980 -400 1980 -300 {lab=B}
N 1980 -300 1980 -220 {lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=MOA1 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MOA2 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MOA3 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2020 -500 2050 -500 {lab=VDD}
N 2020 -400 2050 -400 {lab=VDD}
N 2020 -300 2050 -300 {lab=VDD}
C {lab_pin.sym} 2050 -500 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2050 -400 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 2050 -300 0 1 {name=l41 lab=VDD}

N 2260 -600 2260 -530 {lab=VDD}
N 2260 -470 2260 -430 {}
N 2260 -370 2260 -330 {}
N 2260 -270 2260 -160 {lab=OX}
N 2260 -160 2260 -70 {lab=OX}
N 2300 -500 2300 -400 {lab=A}
N 2300 -400 2300 -300 {lab=A}
N 2300 -300 2300 -240 {lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -500 0 1 {name=MOB1 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -400 0 1 {name=MOB2 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -300 0 1 {name=MOB3 L=19.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2260 -500 2230 -500 {lab=VDD}
N 2260 -400 2230 -400 {lab=VDD}
N 2260 -300 2230 -300 {lab=VDD}
C {lab_pin.sym} 2230 -500 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 2230 -400 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2230 -300 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 2300 -240 0 1 {name=l45 lab=A}
T {MOA and MOB copy the diode
stacks, so each carries the
current of its diode} 2340 -560 0 0 0.2 0.2 {}

N 2060 -40 2140 -40 {lab=OM}
N 2140 -40 2220 -40 {lab=OM}
N 2140 -40 2140 -100 {lab=OM}
N 2140 -100 2020 -100 {lab=OM}
N 2020 -10 2020 200 {lab=VSS}
N 2260 -10 2260 200 {lab=VSS}
N 2020 -40 1990 -40 {lab=VSS}
N 2260 -40 2290 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -40 0 1 {name=MNA L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -40 0 0 {name=MNB L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1990 -40 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2290 -40 0 1 {name=l47 lab=VSS}
C {lab_wire.sym} 2020 -100 0 0 {name=l48 lab=OM}
T {MNB mirrors MOA against MOB,
so OX flips where A = B} 2060 40 0 0 0.2 0.2 {}

N 2260 -160 2360 -160 {lab=OX}
N 2360 -160 2420 -160 {lab=OX}
N 2420 -160 2480 -160 {lab=OX}
C {lab_wire.sym} 2260 -160 0 1 {name=l49 lab=OX}
C {capa.sym} 2360 -130 0 0 {name=Cw_OX m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2360 -100 0 0 {name=l50 lab=VSS}
T {wire-load estimate} 2370 -205 0 0 0.2 0.2 {}
N 2480 -230 2480 -160 {lab=OX}
N 2480 -160 2480 -90 {lab=OX}
N 2520 -600 2520 -260 {lab=VDD}
N 2520 -200 2520 -160 {lab=OB}
N 2520 -160 2520 -120 {lab=OB}
N 2520 -60 2520 200 {lab=VSS}
N 2520 -230 2550 -230 {lab=VDD}
N 2520 -90 2550 -90 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -230 0 0 {name=MP1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -90 0 0 {name=MN1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2550 -230 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2550 -90 0 1 {name=l52 lab=VSS}
N 2520 -160 2570 -160 {lab=OB}
N 2570 -160 2620 -160 {lab=OB}
C {lab_wire.sym} 2570 -160 0 1 {name=l53 lab=OB}
N 2620 -230 2620 -160 {lab=OB}
N 2620 -160 2620 -90 {lab=OB}
N 2660 -600 2660 -260 {lab=VDD}
N 2660 -200 2660 -160 {lab=OUT}
N 2660 -160 2660 -120 {lab=OUT}
N 2660 -60 2660 200 {lab=VSS}
N 2660 -230 2690 -230 {lab=VDD}
N 2660 -90 2690 -90 {lab=VSS}
N 2660 -160 2760 -160 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -230 0 0 {name=MP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -90 0 0 {name=MN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2690 -230 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2690 -90 0 1 {name=l55 lab=VSS}

N 2420 70 2420 -160 {lab=OX}
N 2420 130 2420 200 {lab=VSS}
N 2420 100 2440 100 {lab=VSS}
N 2440 100 2440 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MOXOFF L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2340 70 2340 100 {lab=ENB}
N 2340 100 2380 100 {lab=ENB}
N 2340 100 2340 110 {lab=ENB}
N 2340 10 2340 -10 {lab=VDD}
N 2340 40 2365 40 {lab=VDD}
N 2340 170 2340 200 {lab=VSS}
N 2340 140 2360 140 {lab=VSS}
N 2360 140 2360 200 {lab=VSS}
N 2300 40 2300 85 {lab=EN}
N 2300 85 2300 140 {lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 2320 40 0 0 {name=MENP L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2320 140 0 0 {name=MENN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2340 -10 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2365 40 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2300 85 0 0 {name=l59 lab=EN}
C {lab_wire.sym} 2380 100 0 0 {name=l60 lab=ENB}
T {MOXOFF holds OX, OB and OUT low with EN low,
the state that silence gives. Minimum size:
6 pA of leakage at ff, 70 C against the tens
of nanoamps in MOB at the crossing, 0.3 fF on OX} 1980 230 0 0 0.2 0.2 {}
T {MENP, MENN: minimum EN inverter for MOXOFF,
so the bias block keeps its ports} 1980 300 0 0 0.2 0.2 {}
T {MP1, MN1: L 1 limits the crowbar
current on the slow OX edge} 2460 230 0 0 0.2 0.2 {}
T {MP2, MN2: output inverter,
drives the capture flop clock} 2460 280 0 0 0.2 0.2 {}
