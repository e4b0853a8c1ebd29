v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PINS} -760 -1100 0 0 0.4 0.4 {}
T {ENABLE} -40 -1100 0 0 0.4 0.4 {}
T {IBIAS DIODE AND PMOS REFERENCE} 460 -1100 0 0 0.4 0.4 {}
T {MEMS BIAS} 2460 -1100 0 0 0.4 0.4 {}
T {COMMON-MODE REFERENCE} -40 -100 0 0 0.4 0.4 {}
T {BIAS GOOD DETECTOR} 860 -100 0 0 0.4 0.4 {}
T {SWITCH AND MODE DRIVERS} -40 900 0 0 0.4 0.4 {}
T {slow inverter, L = 0.5
keeps leakage low} 130 -820 0 0 0.2 0.2 {}
T {NMOS half of the EN inverter,
minimum width} 130 -520 0 0 0.2 0.2 {}
T {series switch, opens
IBIAS when disabled} 730 -820 0 0 0.2 0.2 {}
T {IBIAS diode,
4 units of 25 nA} 730 -520 0 0 0.2 0.2 {}
T {holds VBN low
when disabled} 1130 -520 0 0 0.2 0.2 {}
T {wire-load estimate,
VBN spans the macro} 1420 -540 0 0 0.2 0.2 {}
T {PMOS diode, 3 units;
lvt for headroom at 1.62 V} 1830 -870 0 0 0.2 0.2 {}
T {75 nA copy into the PMOS diode;
three units keep 25 nA a unit and
leave 25 nA for the follower} 1830 -520 0 0 0.2 0.2 {}
T {holds VBP high
when disabled} 2180 -870 0 0 0.2 0.2 {}
T {wire-load estimate,
VBP spans the macro} 2400 -540 0 0 0.2 0.2 {}
T {half a unit (L = 8), about
12 nA; VB_SF is static} 2730 -860 0 0 0.2 0.2 {}
T {NMOS Vgs, about 0.55 V
at tt; L = 8 as MVS} 2730 -520 0 0 0.2 0.2 {}
T {wire-load estimate} 3050 -530 0 0 0.2 0.2 {}
T {four equal diodes sense VDD/2;
own wells, bulk at source} 130 90 0 0 0.2 0.2 {}
T {second diode of the string,
same size as MC1} 130 210 0 0 0.2 0.2 {}
T {third diode of the string,
same size as MC1} 130 330 0 0 0.2 0.2 {}
T {L = 20: the string only
feeds a gate, 1.7 nA at tt} 130 450 0 0 0.2 0.2 {}
T {opens the string
when disabled} 130 590 0 0 0.2 0.2 {}
T {VCM decoupling, about 0.8 pF,
sets the buffer's one pole} 730 400 0 0 0.2 0.2 {}
T {25 nA pulls OKX up
once VBP is valid} 1130 140 0 0 0.2 0.2 {}
T {about 6 nA against it, so OKX
rises only with both mirrors alive;
L = 16 halves its standing current} 1120 490 0 0 0.2 0.2 {}
T {clears OKX while
disabled} 1520 490 0 0 0.2 0.2 {}
T {about 0.2 pF, delays
BIAS_OK by some 15 us} 1720 570 0 0 0.2 0.2 {}
T {first buffer, L = 0.5 limits the
crowbar current while OKX rises slowly} 2080 140 0 0 0.2 0.2 {}
T {NMOS half of the first buffer,
L = 0.5 as its PMOS} 2080 490 0 0 0.2 0.2 {}
T {second buffer, restores
BIAS_OK to the rails} 2530 140 0 0 0.2 0.2 {}
T {NMOS half of the
second buffer} 2530 490 0 0 0.2 0.2 {}
T {L = 0.5 slows edges
and cuts leakage} 130 1090 0 0 0.2 0.2 {}
T {NMOS half, L = 0.5
as its PMOS} 130 1390 0 0 0.2 0.2 {}
T {true switch drive,
same size as the first} 530 1090 0 0 0.2 0.2 {}
T {NMOS half of the
second inverter} 530 1390 0 0 0.2 0.2 {}
T {L = 0.5 slows edges
and cuts leakage} 1130 1090 0 0 0.2 0.2 {}
T {NMOS half, L = 0.5
as its PMOS} 1130 1390 0 0 0.2 0.2 {}
T {true switch drive,
same size as the first} 1530 1090 0 0 0.2 0.2 {}
T {NMOS half of the
second inverter} 1530 1390 0 0 0.2 0.2 {}
T {L = 0.5 slows edges
and cuts leakage} 130 1790 0 0 0.2 0.2 {}
T {NMOS half, L = 0.5
as its PMOS} 130 2090 0 0 0.2 0.2 {}
T {true switch drive,
same size as the first} 530 1790 0 0 0.2 0.2 {}
T {NMOS half of the
second inverter} 530 2090 0 0 0.2 0.2 {}
T {L = 0.5 slows edges
and cuts leakage} 1130 1790 0 0 0.2 0.2 {}
T {NMOS half, L = 0.5
as its PMOS} 1130 2090 0 0 0.2 0.2 {}
T {true switch drive,
same size as the first} 1530 1790 0 0 0.2 0.2 {}
T {NMOS half of the
second inverter} 1530 2090 0 0 0.2 0.2 {}
N -200 -1000 3150 -1000 {lab=VDD}
N -200 -300 3150 -300 {lab=VSS}
N -200 0 2700 0 {lab=VDD}
N -200 720 2700 720 {lab=VSS}
N -200 1000 1900 1000 {lab=VDD}
N -200 1500 1900 1500 {lab=VSS}
N -200 1700 1900 1700 {lab=VDD}
N -200 2200 1900 2200 {lab=VSS}
N 20 -1000 20 -830 {lab=VDD}
N 20 -800 40 -800 {lab=VDD}
N 40 -800 40 -1000 {lab=VDD}
N 20 -770 20 -650 {lab=ENB}
N 20 -650 20 -530 {lab=ENB}
N 20 -470 20 -300 {lab=VSS}
N 20 -500 40 -500 {lab=VSS}
N 40 -500 40 -300 {lab=VSS}
N -20 -800 -40 -800 {lab=EN}
N -40 -800 -40 -650 {lab=EN}
N -40 -650 -40 -500 {lab=EN}
N -40 -500 -20 -500 {lab=EN}
N -120 -650 -40 -650 {lab=EN}
N 20 -650 100 -650 {lab=ENB}
N 500 -900 620 -900 {lab=IBIAS}
N 620 -900 620 -830 {lab=IBIAS}
N 620 -800 650 -800 {lab=VSS}
N 620 -770 620 -650 {lab=VBN}
N 620 -650 620 -530 {lab=VBN}
N 580 -500 560 -500 {lab=VBN}
N 560 -500 560 -650 {lab=VBN}
N 560 -650 620 -650 {lab=VBN}
N 620 -470 620 -300 {lab=VSS}
N 620 -500 640 -500 {lab=VSS}
N 640 -500 640 -300 {lab=VSS}
N 620 -650 1020 -650 {lab=VBN}
N 1020 -650 1020 -530 {lab=VBN}
N 1020 -470 1020 -300 {lab=VSS}
N 1020 -500 1040 -500 {lab=VSS}
N 1040 -500 1040 -300 {lab=VSS}
N 1020 -650 1320 -650 {lab=VBN}
N 1320 -650 1320 -550 {lab=VBN}
N 1320 -490 1320 -300 {lab=VSS}
N 1320 -650 1480 -650 {lab=VBN}
N 1480 -650 1640 -650 {lab=VBN}
N 1640 -650 1640 -500 {lab=VBN}
N 1640 -500 1680 -500 {lab=VBN}
N 1720 -470 1720 -300 {lab=VSS}
N 1720 -500 1740 -500 {lab=VSS}
N 1740 -500 1740 -300 {lab=VSS}
N 1720 -1000 1720 -880 {lab=VDD}
N 1720 -850 1740 -850 {lab=VDD}
N 1740 -850 1740 -1000 {lab=VDD}
N 1720 -820 1720 -680 {lab=VBP}
N 1720 -680 1720 -530 {lab=VBP}
N 1680 -850 1660 -850 {lab=VBP}
N 1660 -850 1660 -680 {lab=VBP}
N 1660 -680 1720 -680 {lab=VBP}
N 2070 -1000 2070 -880 {lab=VDD}
N 2070 -850 2090 -850 {lab=VDD}
N 2090 -850 2090 -1000 {lab=VDD}
N 2070 -820 2070 -680 {lab=VBP}
N 1720 -680 2070 -680 {lab=VBP}
N 2070 -680 2300 -680 {lab=VBP}
N 2300 -680 2300 -550 {lab=VBP}
N 2300 -490 2300 -300 {lab=VSS}
N 2300 -680 2420 -680 {lab=VBP}
N 2420 -680 2540 -680 {lab=VBP}
N 2540 -680 2540 -850 {lab=VBP}
N 2540 -850 2580 -850 {lab=VBP}
N 2620 -1000 2620 -880 {lab=VDD}
N 2620 -850 2640 -850 {lab=VDD}
N 2640 -850 2640 -1000 {lab=VDD}
N 2620 -820 2620 -600 {lab=VB_SF}
N 2620 -600 2620 -530 {lab=VB_SF}
N 2580 -500 2560 -500 {lab=VB_SF}
N 2560 -500 2560 -600 {lab=VB_SF}
N 2560 -600 2620 -600 {lab=VB_SF}
N 2620 -470 2620 -300 {lab=VSS}
N 2620 -500 2640 -500 {lab=VSS}
N 2640 -500 2640 -300 {lab=VSS}
N 2620 -600 2950 -600 {lab=VB_SF}
N 2950 -600 2950 -550 {lab=VB_SF}
N 2950 -490 2950 -300 {lab=VSS}
N 2950 -600 3050 -600 {lab=VB_SF}
N 20 0 20 70 {lab=VDD}
N 20 100 40 100 {lab=VDD}
N 40 100 40 0 {lab=VDD}
N -20 100 -40 100 {lab=C1}
N -40 100 -40 145 {lab=C1}
N -40 145 20 145 {lab=C1}
N 20 130 20 145 {lab=C1}
N 20 145 20 160 {lab=C1}
N 20 160 20 190 {lab=C1}
N 20 220 40 220 {lab=C1}
N 40 220 40 160 {lab=C1}
N 40 160 20 160 {lab=C1}
N -20 220 -40 220 {lab=VSENSE}
N -40 220 -40 265 {lab=VSENSE}
N -40 265 20 265 {lab=VSENSE}
N 20 250 20 265 {lab=VSENSE}
N 20 265 20 280 {lab=VSENSE}
N 20 280 20 310 {lab=VSENSE}
N 20 340 40 340 {lab=VSENSE}
N 40 340 40 280 {lab=VSENSE}
N 40 280 20 280 {lab=VSENSE}
N -20 340 -40 340 {lab=C3}
N -40 340 -40 385 {lab=C3}
N -40 385 20 385 {lab=C3}
N 20 370 20 385 {lab=C3}
N 20 385 20 400 {lab=C3}
N 20 400 20 430 {lab=C3}
N 20 460 40 460 {lab=C3}
N 40 460 40 400 {lab=C3}
N 40 400 20 400 {lab=C3}
N -20 460 -40 460 {lab=C4}
N -40 460 -40 505 {lab=C4}
N -40 505 20 505 {lab=C4}
N 20 490 20 505 {lab=C4}
N 20 505 20 570 {lab=C4}
N 20 630 20 720 {lab=VSS}
N 20 600 40 600 {lab=VSS}
N 40 600 40 720 {lab=VSS}
N 20 265 300 265 {lab=VSENSE}
N 300 265 300 280 {lab=VSENSE}
N 300 280 320 280 {lab=VSENSE}
N 360 0 360 90 {lab=VDD}
N 540 0 540 90 {lab=VDD}
N 400 120 500 120 {lab=VX}
N 450 120 450 180 {lab=VX}
N 450 180 360 180 {lab=VX}
N 360 150 360 250 {lab=VX}
N 540 150 540 250 {lab=VCM}
N 360 310 360 400 {lab=TAIL_CM}
N 540 310 540 400 {lab=TAIL_CM}
N 360 400 540 400 {lab=TAIL_CM}
N 450 400 450 450 {lab=TAIL_CM}
N 450 510 450 720 {lab=VSS}
N 540 200 620 200 {lab=VCM}
N 620 200 620 280 {lab=VCM}
N 620 280 580 280 {lab=VCM}
N 620 200 700 200 {lab=VCM}
N 700 200 700 300 {lab=VCM}
N 700 360 700 720 {lab=VSS}
N 700 200 760 200 {lab=VCM}
N 1020 0 1020 120 {lab=VDD}
N 1020 150 1040 150 {lab=VDD}
N 1040 150 1040 0 {lab=VDD}
N 1020 180 1020 330 {lab=OKX}
N 1020 330 1020 470 {lab=OKX}
N 1020 530 1020 720 {lab=VSS}
N 1020 500 1040 500 {lab=VSS}
N 1040 500 1040 720 {lab=VSS}
N 1020 330 1200 330 {lab=OKX}
N 1200 330 1420 330 {lab=OKX}
N 1420 330 1420 470 {lab=OKX}
N 1420 530 1420 720 {lab=VSS}
N 1420 500 1440 500 {lab=VSS}
N 1440 500 1440 720 {lab=VSS}
N 1420 330 1700 330 {lab=OKX}
N 1700 330 1700 470 {lab=OKX}
N 1700 530 1700 720 {lab=VSS}
N 1700 330 1910 330 {lab=OKX}
N 1970 0 1970 120 {lab=VDD}
N 1970 150 1990 150 {lab=VDD}
N 1990 150 1990 0 {lab=VDD}
N 1970 180 1970 330 {lab=OKB}
N 1970 330 1970 470 {lab=OKB}
N 1970 530 1970 720 {lab=VSS}
N 1970 500 1990 500 {lab=VSS}
N 1990 500 1990 720 {lab=VSS}
N 1930 150 1910 150 {lab=OKX}
N 1910 150 1910 330 {lab=OKX}
N 1910 330 1910 500 {lab=OKX}
N 1910 500 1930 500 {lab=OKX}
N 1970 330 2150 330 {lab=OKB}
N 2150 330 2360 330 {lab=OKB}
N 2420 0 2420 120 {lab=VDD}
N 2420 150 2440 150 {lab=VDD}
N 2440 150 2440 0 {lab=VDD}
N 2420 180 2420 330 {lab=BIAS_OK}
N 2420 330 2420 470 {lab=BIAS_OK}
N 2420 530 2420 720 {lab=VSS}
N 2420 500 2440 500 {lab=VSS}
N 2440 500 2440 720 {lab=VSS}
N 2380 150 2360 150 {lab=OKB}
N 2360 150 2360 330 {lab=OKB}
N 2360 330 2360 500 {lab=OKB}
N 2360 500 2380 500 {lab=OKB}
N 2420 330 2520 330 {lab=BIAS_OK}
N 20 1000 20 1070 {lab=VDD}
N 20 1100 40 1100 {lab=VDD}
N 40 1100 40 1000 {lab=VDD}
N 20 1130 20 1250 {lab=SW_SFB}
N 20 1250 20 1370 {lab=SW_SFB}
N 20 1430 20 1500 {lab=VSS}
N 20 1400 40 1400 {lab=VSS}
N 40 1400 40 1500 {lab=VSS}
N -20 1100 -40 1100 {lab=SETTLE_SF}
N -40 1100 -40 1250 {lab=SETTLE_SF}
N -40 1250 -40 1400 {lab=SETTLE_SF}
N -40 1400 -20 1400 {lab=SETTLE_SF}
N -120 1250 -40 1250 {lab=SETTLE_SF}
N 20 1250 260 1250 {lab=SW_SFB}
N 260 1250 360 1250 {lab=SW_SFB}
N 260 1250 260 1210 {lab=SW_SFB}
N 420 1000 420 1070 {lab=VDD}
N 420 1100 440 1100 {lab=VDD}
N 440 1100 440 1000 {lab=VDD}
N 420 1130 420 1250 {lab=SW_SF}
N 420 1250 420 1370 {lab=SW_SF}
N 420 1430 420 1500 {lab=VSS}
N 420 1400 440 1400 {lab=VSS}
N 440 1400 440 1500 {lab=VSS}
N 380 1100 360 1100 {lab=SW_SFB}
N 360 1100 360 1250 {lab=SW_SFB}
N 360 1250 360 1400 {lab=SW_SFB}
N 360 1400 380 1400 {lab=SW_SFB}
N 420 1250 500 1250 {lab=SW_SF}
N 1020 1000 1020 1070 {lab=VDD}
N 1020 1100 1040 1100 {lab=VDD}
N 1040 1100 1040 1000 {lab=VDD}
N 1020 1130 1020 1250 {lab=SW_OAB}
N 1020 1250 1020 1370 {lab=SW_OAB}
N 1020 1430 1020 1500 {lab=VSS}
N 1020 1400 1040 1400 {lab=VSS}
N 1040 1400 1040 1500 {lab=VSS}
N 980 1100 960 1100 {lab=SETTLE_OA}
N 960 1100 960 1250 {lab=SETTLE_OA}
N 960 1250 960 1400 {lab=SETTLE_OA}
N 960 1400 980 1400 {lab=SETTLE_OA}
N 880 1250 960 1250 {lab=SETTLE_OA}
N 1020 1250 1260 1250 {lab=SW_OAB}
N 1260 1250 1360 1250 {lab=SW_OAB}
N 1260 1250 1260 1210 {lab=SW_OAB}
N 1420 1000 1420 1070 {lab=VDD}
N 1420 1100 1440 1100 {lab=VDD}
N 1440 1100 1440 1000 {lab=VDD}
N 1420 1130 1420 1250 {lab=SW_OA}
N 1420 1250 1420 1370 {lab=SW_OA}
N 1420 1430 1420 1500 {lab=VSS}
N 1420 1400 1440 1400 {lab=VSS}
N 1440 1400 1440 1500 {lab=VSS}
N 1380 1100 1360 1100 {lab=SW_OAB}
N 1360 1100 1360 1250 {lab=SW_OAB}
N 1360 1250 1360 1400 {lab=SW_OAB}
N 1360 1400 1380 1400 {lab=SW_OAB}
N 1420 1250 1500 1250 {lab=SW_OA}
N 20 1700 20 1770 {lab=VDD}
N 20 1800 40 1800 {lab=VDD}
N 40 1800 40 1700 {lab=VDD}
N 20 1830 20 1950 {lab=SW_AMP2B}
N 20 1950 20 2070 {lab=SW_AMP2B}
N 20 2130 20 2200 {lab=VSS}
N 20 2100 40 2100 {lab=VSS}
N 40 2100 40 2200 {lab=VSS}
N -20 1800 -40 1800 {lab=SETTLE_AMP2}
N -40 1800 -40 1950 {lab=SETTLE_AMP2}
N -40 1950 -40 2100 {lab=SETTLE_AMP2}
N -40 2100 -20 2100 {lab=SETTLE_AMP2}
N -120 1950 -40 1950 {lab=SETTLE_AMP2}
N 20 1950 260 1950 {lab=SW_AMP2B}
N 260 1950 360 1950 {lab=SW_AMP2B}
N 260 1950 260 1910 {lab=SW_AMP2B}
N 420 1700 420 1770 {lab=VDD}
N 420 1800 440 1800 {lab=VDD}
N 440 1800 440 1700 {lab=VDD}
N 420 1830 420 1950 {lab=SW_AMP2}
N 420 1950 420 2070 {lab=SW_AMP2}
N 420 2130 420 2200 {lab=VSS}
N 420 2100 440 2100 {lab=VSS}
N 440 2100 440 2200 {lab=VSS}
N 380 1800 360 1800 {lab=SW_AMP2B}
N 360 1800 360 1950 {lab=SW_AMP2B}
N 360 1950 360 2100 {lab=SW_AMP2B}
N 360 2100 380 2100 {lab=SW_AMP2B}
N 420 1950 500 1950 {lab=SW_AMP2}
N 1020 1700 1020 1770 {lab=VDD}
N 1020 1800 1040 1800 {lab=VDD}
N 1040 1800 1040 1700 {lab=VDD}
N 1020 1830 1020 1950 {lab=NPB}
N 1020 1950 1020 2070 {lab=NPB}
N 1020 2130 1020 2200 {lab=VSS}
N 1020 2100 1040 2100 {lab=VSS}
N 1040 2100 1040 2200 {lab=VSS}
N 980 1800 960 1800 {lab=NORMAL}
N 960 1800 960 1950 {lab=NORMAL}
N 960 1950 960 2100 {lab=NORMAL}
N 960 2100 980 2100 {lab=NORMAL}
N 880 1950 960 1950 {lab=NORMAL}
N 1020 1950 1260 1950 {lab=NPB}
N 1260 1950 1360 1950 {lab=NPB}
N 1260 1950 1260 1910 {lab=NPB}
N 1420 1700 1420 1770 {lab=VDD}
N 1420 1800 1440 1800 {lab=VDD}
N 1440 1800 1440 1700 {lab=VDD}
N 1420 1830 1420 1950 {lab=NP}
N 1420 1950 1420 2070 {lab=NP}
N 1420 2130 1420 2200 {lab=VSS}
N 1420 2100 1440 2100 {lab=VSS}
N 1440 2100 1440 2200 {lab=VSS}
N 1380 1800 1360 1800 {lab=NPB}
N 1360 1800 1360 1950 {lab=NPB}
N 1360 1950 1360 2100 {lab=NPB}
N 1360 2100 1380 2100 {lab=NPB}
N 1420 1950 1500 1950 {lab=NP}
C {iopin.sym} -700 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -960 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -700 -940 0 0 {name=p4 lab=EN}
C {ipin.sym} -700 -920 0 0 {name=p5 lab=SETTLE_SF}
C {ipin.sym} -700 -900 0 0 {name=p6 lab=SETTLE_OA}
C {ipin.sym} -700 -880 0 0 {name=p7 lab=SETTLE_AMP2}
C {ipin.sym} -700 -860 0 0 {name=p8 lab=NORMAL}
C {opin.sym} -700 -840 0 0 {name=p9 lab=VBP}
C {opin.sym} -700 -820 0 0 {name=p10 lab=VBN}
C {opin.sym} -700 -800 0 0 {name=p11 lab=VCM}
C {opin.sym} -700 -780 0 0 {name=p12 lab=VB_SF}
C {opin.sym} -700 -760 0 0 {name=p13 lab=BIAS_OK}
C {opin.sym} -700 -740 0 0 {name=p14 lab=SW_SF}
C {opin.sym} -700 -720 0 0 {name=p15 lab=SW_SFB}
C {opin.sym} -700 -700 0 0 {name=p16 lab=SW_OA}
C {opin.sym} -700 -680 0 0 {name=p17 lab=SW_OAB}
C {opin.sym} -700 -660 0 0 {name=p18 lab=SW_AMP2}
C {opin.sym} -700 -640 0 0 {name=p19 lab=SW_AMP2B}
C {opin.sym} -700 -620 0 0 {name=p20 lab=NP}
C {opin.sym} -700 -600 0 0 {name=p21 lab=NPB}
C {lab_pin.sym} -200 -1000 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 720 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 1000 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 1500 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 1700 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 2200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MENP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MENN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -120 -650 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 100 -650 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 500 -900 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MSI L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -800 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 650 -800 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=MDN[3:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MPDN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 980 -500 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {capa.sym} 1320 -520 0 0 {name=Cw_VBN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_wire.sym} 1480 -650 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -500 0 0 {name=MSN[2:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -850 0 0 {name=MDP[2:0] L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -850 0 0 {name=MPUP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2030 -850 0 0 {name=l16 sig_type=std_logic lab=EN}
C {capa.sym} 2300 -520 0 0 {name=Cw_VBP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_wire.sym} 2420 -680 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -850 0 0 {name=MVS L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -500 0 0 {name=MVD L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {capa.sym} 2950 -520 0 0 {name=Cw_VB_SF m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3050 -600 0 1 {name=l18 sig_type=std_logic lab=VB_SF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MC1 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MC2 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 340 0 0 {name=MC3 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MC4 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCEN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 600 0 0 {name=l19 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 120 0 1 {name=MCL1 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 120 0 0 {name=MCL2 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 360 120 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 120 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 280 0 0 {name=MCIP L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 560 280 0 1 {name=MCIN L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 360 280 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 280 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 480 0 0 {name=MCT L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 410 480 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 450 480 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 450 180 0 0 {name=l48 sig_type=std_logic lab=VX}
C {lab_wire.sym} 450 400 0 0 {name=l49 sig_type=std_logic lab=TAIL_CM}
C {lab_wire.sym} 200 265 0 0 {name=l50 sig_type=std_logic lab=VSENSE}
T {VCM buffer: VBN-biased follower
of the sense string, so the drive
current follows IBIAS} 300 -80 0 0 0.2 0.2 {}
T {mirror load,
one VBP-size unit} 560 40 0 0 0.2 0.2 {}
T {input pair, W 1 L 4
for a few mV of offset} 560 320 0 0 0.2 0.2 {}
T {tail, one VBN unit at L = 16,
about 8 nA; off with VBN
when disabled} 470 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 330 0 0 {name=CCD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 200 0 1 {name=l20 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 150 0 0 {name=MOKP L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 980 150 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MOKN L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 980 500 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MOKR L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 500 0 0 {name=l23 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 500 0 0 {name=COKC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1950 150 0 0 {name=MOI1P L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1950 500 0 0 {name=MOI1N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 150 0 0 {name=MOI2P L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MOI2N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 330 0 1 {name=l24 sig_type=std_logic lab=BIAS_OK}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MD0AP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MD0AN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -120 1250 0 0 {name=l25 sig_type=std_logic lab=SETTLE_SF}
C {lab_pin.sym} 260 1210 0 1 {name=l26 sig_type=std_logic lab=SW_SFB}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MD0BP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MD0BN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1250 0 1 {name=l27 sig_type=std_logic lab=SW_SF}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MD1AP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MD1AN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1250 0 0 {name=l28 sig_type=std_logic lab=SETTLE_OA}
C {lab_pin.sym} 1260 1210 0 1 {name=l29 sig_type=std_logic lab=SW_OAB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MD1BP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MD1BN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1250 0 1 {name=l30 sig_type=std_logic lab=SW_OA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MD2AP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MD2AN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -120 1950 0 0 {name=l31 sig_type=std_logic lab=SETTLE_AMP2}
C {lab_pin.sym} 260 1910 0 1 {name=l32 sig_type=std_logic lab=SW_AMP2B}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MD2BP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MD2BN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1950 0 1 {name=l33 sig_type=std_logic lab=SW_AMP2}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 0 {name=MD3AP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=MD3AN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1950 0 0 {name=l34 sig_type=std_logic lab=NORMAL}
C {lab_pin.sym} 1260 1910 0 1 {name=l35 sig_type=std_logic lab=NPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=MD3BP L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MD3BN L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1950 0 1 {name=l36 sig_type=std_logic lab=NP}
C {lab_wire.sym} -40 145 0 0 {name=l37 sig_type=std_logic lab=C1}
C {lab_wire.sym} -40 385 0 0 {name=l38 sig_type=std_logic lab=C3}
C {lab_wire.sym} -40 505 0 0 {name=l39 sig_type=std_logic lab=C4}
C {lab_wire.sym} 1200 330 0 0 {name=l40 sig_type=std_logic lab=OKX}
C {lab_wire.sym} 2150 330 0 0 {name=l41 sig_type=std_logic lab=OKB}
