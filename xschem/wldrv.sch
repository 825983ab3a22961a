v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from wldrv.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=SA}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=SB}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=TRIM2}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=WL}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=VSS}
N 20 30 20 50 {lab=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_0 lab=X}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_1 lab=VDD}
N -20 0 -40 0 {lab=SA}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=SA}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND pull-up, one of three in parallel} -40 60 0 0 0.15 0.15 {}
N 280 30 280 50 {lab=X}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_0 lab=X}
N 280 -30 280 -50 {lab=VDD}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_1 lab=VDD}
N 240 0 220 0 {lab=SB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=SB}
N 280 0 300 0 {lab=VDD}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND pull-up, one of three in parallel} 220 60 0 0 0.15 0.15 {}
N 540 30 540 50 {lab=X}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_0 lab=X}
N 540 -30 540 -50 {lab=VDD}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_1 lab=VDD}
N 500 0 480 0 {lab=EN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=EN}
N 540 0 560 0 {lab=VDD}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPE L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND pull-up, one of three in parallel} 480 60 0 0 0.15 0.15 {}
N 800 -30 800 -50 {lab=X}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_0 lab=X}
N 800 30 800 50 {lab=NX1}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_1 lab=NX1}
N 760 0 740 0 {lab=EN}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=EN}
N 800 0 820 0 {lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNE L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {three in series, 1.5 times the single width for a balanced fall} 740 60 0 0 0.15 0.15 {}
N 1060 -30 1060 -50 {lab=NX1}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_0 lab=NX1}
N 1060 30 1060 50 {lab=NX2}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_1 lab=NX2}
N 1020 0 1000 0 {lab=SA}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=SA}
N 1060 0 1080 0 {lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNA L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {series NAND stack} 1000 60 0 0 0.15 0.15 {}
N 1320 -30 1320 -50 {lab=NX2}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_0 lab=NX2}
N 1320 30 1320 50 {lab=VSS}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_1 lab=VSS}
N 1280 0 1260 0 {lab=SB}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=SB}
N 1320 0 1340 0 {lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNB L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {series NAND stack} 1260 60 0 0 0.15 0.15 {}
N 20 230 20 250 {lab=SEL}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_0 lab=SEL}
N 20 170 20 150 {lab=VDD}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6_1 lab=VDD}
N -20 200 -40 200 {lab=X}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6_2 lab=X}
N 20 200 40 200 {lab=VDD}
C {devices/lab_pin.sym} 40 200 0 0 {name=l6_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPS L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {first stage, fanout about 5 into the second} -40 260 0 0 0.15 0.15 {}
N 280 170 280 150 {lab=SEL}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7_0 lab=SEL}
N 280 230 280 250 {lab=VSS}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_1 lab=VSS}
N 240 200 220 200 {lab=X}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_2 lab=X}
N 280 200 300 200 {lab=VSS}
C {devices/lab_pin.sym} 300 200 0 0 {name=l7_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MNS L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {first stage} 220 260 0 0 0.15 0.15 {}
N 540 230 540 250 {lab=PDG}
C {devices/lab_pin.sym} 540 250 0 0 {name=l8_0 lab=PDG}
N 540 170 540 150 {lab=VDD}
C {devices/lab_pin.sym} 540 150 0 0 {name=l8_1 lab=VDD}
N 500 200 480 200 {lab=SEL}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8_2 lab=SEL}
N 540 200 560 200 {lab=VDD}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPG L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {drives the 80 um pull-down gate and the divider switches} 480 260 0 0 0.15 0.15 {}
N 800 170 800 150 {lab=PDG}
C {devices/lab_pin.sym} 800 150 0 0 {name=l9_0 lab=PDG}
N 800 230 800 250 {lab=VSS}
C {devices/lab_pin.sym} 800 250 0 0 {name=l9_1 lab=VSS}
N 760 200 740 200 {lab=SEL}
C {devices/lab_pin.sym} 740 200 0 0 {name=l9_2 lab=SEL}
N 800 200 820 200 {lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNG L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {turns the pull-down off fast, which starts the rise} 740 260 0 0 0.15 0.15 {}
N 1060 170 1060 150 {lab=WL}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10_0 lab=WL}
N 1060 230 1060 250 {lab=VSS}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l10_1 lab=VSS}
N 1020 200 1000 200 {lab=PDG}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l10_2 lab=PDG}
N 1060 200 1080 200 {lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l10_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNPD L=0.15 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {under 10 ohm at ff 85 C so 16 cell currents of 10 uA lift the line less than 3 mV} 1000 260 0 0 0.15 0.15 {}
N 1320 230 1320 250 {lab=WL}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l11_0 lab=WL}
N 1320 170 1320 150 {lab=VDD}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l11_1 lab=VDD}
N 1280 200 1260 200 {lab=PDG}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l11_2 lab=PDG}
N 1320 200 1340 200 {lab=VDD}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l11_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPDIV L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {long pull-up sets the divider current near 12 uA at tt} 1260 260 0 0 0.15 0.15 {}
N 20 370 20 350 {lab=WL}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12_0 lab=WL}
N 20 430 20 450 {lab=VM}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_1 lab=VM}
N -20 400 -40 400 {lab=WL}
C {devices/lab_pin.sym} -40 400 0 0 {name=l12_2 lab=WL}
N 20 400 40 400 {lab=VSS}
C {devices/lab_pin.sym} 40 400 0 0 {name=l12_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MND L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {diode at minimum length, because its gate area is the largest load on the line} -40 460 0 0 0.15 0.15 {}
N 280 370 280 350 {lab=R1}
C {devices/lab_pin.sym} 280 350 0 0 {name=l13_0 lab=R1}
N 280 430 280 450 {lab=VM}
C {devices/lab_pin.sym} 280 450 0 0 {name=l13_1 lab=VM}
N 240 400 220 400 {lab=VDD}
C {devices/lab_pin.sym} 220 400 0 0 {name=l13_2 lab=VDD}
N 280 400 300 400 {lab=VSS}
C {devices/lab_pin.sym} 300 400 0 0 {name=l13_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNR0 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {trim segment of one step, shorted below code 1} 220 460 0 0 0.15 0.15 {}
N 540 370 540 350 {lab=R2}
C {devices/lab_pin.sym} 540 350 0 0 {name=l14_0 lab=R2}
N 540 430 540 450 {lab=R1}
C {devices/lab_pin.sym} 540 450 0 0 {name=l14_1 lab=R1}
N 500 400 480 400 {lab=VDD}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14_2 lab=VDD}
N 540 400 560 400 {lab=VSS}
C {devices/lab_pin.sym} 560 400 0 0 {name=l14_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNR1 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {trim segment of two steps} 480 460 0 0 0.15 0.15 {}
N 800 370 800 350 {lab=VSS}
C {devices/lab_pin.sym} 800 350 0 0 {name=l15_0 lab=VSS}
N 800 430 800 450 {lab=R2}
C {devices/lab_pin.sym} 800 450 0 0 {name=l15_1 lab=R2}
N 760 400 740 400 {lab=VDD}
C {devices/lab_pin.sym} 740 400 0 0 {name=l15_2 lab=VDD}
N 800 400 820 400 {lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l15_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MNR2 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {trim segment of four steps} 740 460 0 0 0.15 0.15 {}
N 1060 370 1060 350 {lab=VM}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l16_0 lab=VM}
N 1060 430 1060 450 {lab=R1}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l16_1 lab=R1}
N 1020 400 1000 400 {lab=TB0}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l16_2 lab=TB0}
N 1060 400 1080 400 {lab=VSS}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l16_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MNT0 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {bypass of segment 0, wide against the segment resistance} 1000 460 0 0 0.15 0.15 {}
N 1320 370 1320 350 {lab=R1}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l17_0 lab=R1}
N 1320 430 1320 450 {lab=R2}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l17_1 lab=R2}
N 1280 400 1260 400 {lab=TB1}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l17_2 lab=TB1}
N 1320 400 1340 400 {lab=VSS}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l17_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNT1 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {bypass of segment 1} 1260 460 0 0 0.15 0.15 {}
N 20 570 20 550 {lab=R2}
C {devices/lab_pin.sym} 20 550 0 0 {name=l18_0 lab=R2}
N 20 630 20 650 {lab=VSS}
C {devices/lab_pin.sym} 20 650 0 0 {name=l18_1 lab=VSS}
N -20 600 -40 600 {lab=TB2}
C {devices/lab_pin.sym} -40 600 0 0 {name=l18_2 lab=TB2}
N 20 600 40 600 {lab=VSS}
C {devices/lab_pin.sym} 40 600 0 0 {name=l18_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNT2 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {bypass of segment 2} -40 660 0 0 0.15 0.15 {}
N 280 630 280 650 {lab=TB0}
C {devices/lab_pin.sym} 280 650 0 0 {name=l19_0 lab=TB0}
N 280 570 280 550 {lab=VDD}
C {devices/lab_pin.sym} 280 550 0 0 {name=l19_1 lab=VDD}
N 240 600 220 600 {lab=TRIM0}
C {devices/lab_pin.sym} 220 600 0 0 {name=l19_2 lab=TRIM0}
N 280 600 300 600 {lab=VDD}
C {devices/lab_pin.sym} 300 600 0 0 {name=l19_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MPT0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {static, minimum} 220 660 0 0 0.15 0.15 {}
N 540 570 540 550 {lab=TB0}
C {devices/lab_pin.sym} 540 550 0 0 {name=l20_0 lab=TB0}
N 540 630 540 650 {lab=VSS}
C {devices/lab_pin.sym} 540 650 0 0 {name=l20_1 lab=VSS}
N 500 600 480 600 {lab=TRIM0}
C {devices/lab_pin.sym} 480 600 0 0 {name=l20_2 lab=TRIM0}
N 540 600 560 600 {lab=VSS}
C {devices/lab_pin.sym} 560 600 0 0 {name=l20_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static, minimum} 480 660 0 0 0.15 0.15 {}
N 800 630 800 650 {lab=TB1}
C {devices/lab_pin.sym} 800 650 0 0 {name=l21_0 lab=TB1}
N 800 570 800 550 {lab=VDD}
C {devices/lab_pin.sym} 800 550 0 0 {name=l21_1 lab=VDD}
N 760 600 740 600 {lab=TRIM1}
C {devices/lab_pin.sym} 740 600 0 0 {name=l21_2 lab=TRIM1}
N 800 600 820 600 {lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l21_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {static, minimum} 740 660 0 0 0.15 0.15 {}
N 1060 570 1060 550 {lab=TB1}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l22_0 lab=TB1}
N 1060 630 1060 650 {lab=VSS}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l22_1 lab=VSS}
N 1020 600 1000 600 {lab=TRIM1}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l22_2 lab=TRIM1}
N 1060 600 1080 600 {lab=VSS}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l22_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static, minimum} 1000 660 0 0 0.15 0.15 {}
N 1320 630 1320 650 {lab=TB2}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l23_0 lab=TB2}
N 1320 570 1320 550 {lab=VDD}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l23_1 lab=VDD}
N 1280 600 1260 600 {lab=TRIM2}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l23_2 lab=TRIM2}
N 1320 600 1340 600 {lab=VDD}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l23_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {static, minimum} 1260 660 0 0 0.15 0.15 {}
N 20 770 20 750 {lab=TB2}
C {devices/lab_pin.sym} 20 750 0 0 {name=l24_0 lab=TB2}
N 20 830 20 850 {lab=VSS}
C {devices/lab_pin.sym} 20 850 0 0 {name=l24_1 lab=VSS}
N -20 800 -40 800 {lab=TRIM2}
C {devices/lab_pin.sym} -40 800 0 0 {name=l24_2 lab=TRIM2}
N 20 800 40 800 {lab=VSS}
C {devices/lab_pin.sym} 40 800 0 0 {name=l24_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static, minimum} -40 860 0 0 0.15 0.15 {}
N 280 830 280 850 {lab=BX}
C {devices/lab_pin.sym} 280 850 0 0 {name=l25_0 lab=BX}
N 280 770 280 750 {lab=VDD}
C {devices/lab_pin.sym} 280 750 0 0 {name=l25_1 lab=VDD}
N 240 800 220 800 {lab=PDG}
C {devices/lab_pin.sym} 220 800 0 0 {name=l25_2 lab=PDG}
N 280 800 300 800 {lab=VDD}
C {devices/lab_pin.sym} 300 800 0 0 {name=l25_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MPBO L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {boost switch, on while selected} 220 860 0 0 0.15 0.15 {}
N 540 770 540 750 {lab=BX}
C {devices/lab_pin.sym} 540 750 0 0 {name=l26_0 lab=BX}
N 540 830 540 850 {lab=WL}
C {devices/lab_pin.sym} 540 850 0 0 {name=l26_1 lab=WL}
N 500 800 480 800 {lab=ST}
C {devices/lab_pin.sym} 480 800 0 0 {name=l26_2 lab=ST}
N 540 800 560 800 {lab=VSS}
C {devices/lab_pin.sym} 560 800 0 0 {name=l26_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNBS L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {boost follower, fades as ST falls and as the line rises} 480 860 0 0 0.15 0.15 {}
N 800 830 800 850 {lab=WL}
C {devices/lab_pin.sym} 800 850 0 0 {name=l27_0 lab=WL}
N 800 770 800 750 {lab=BX}
C {devices/lab_pin.sym} 800 750 0 0 {name=l27_1 lab=BX}
N 760 800 740 800 {lab=STB}
C {devices/lab_pin.sym} 740 800 0 0 {name=l27_2 lab=STB}
N 800 800 820 800 {lab=VDD}
C {devices/lab_pin.sym} 820 800 0 0 {name=l27_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MPBP L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {PMOS half of the boost, reaches the upper codes at 1.62 V where the follower cannot} 740 860 0 0 0.15 0.15 {}
N 1060 770 1060 750 {lab=ST}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l28_0 lab=ST}
N 1060 830 1060 850 {lab=VM}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l28_1 lab=VM}
N 1020 800 1000 800 {lab=WL}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l28_2 lab=WL}
N 1060 800 1080 800 {lab=VSS}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l28_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MNDT L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {copy of the divider diode, trips when the diode carries about half the divider current} 1000 860 0 0 0.15 0.15 {}
N 1320 830 1320 850 {lab=ST}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l29_0 lab=ST}
N 1320 770 1320 750 {lab=SY}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l29_1 lab=SY}
N 1280 800 1260 800 {lab=STB}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l29_2 lab=STB}
N 1320 800 1340 800 {lab=VDD}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l29_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPLD L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {latch load, about a third of the divider current} 1260 860 0 0 0.15 0.15 {}
N 20 1030 20 1050 {lab=SY}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l30_0 lab=SY}
N 20 970 20 950 {lab=VDD}
C {devices/lab_pin.sym} 20 950 0 0 {name=l30_1 lab=VDD}
N -20 1000 -40 1000 {lab=PDG}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l30_2 lab=PDG}
N 20 1000 40 1000 {lab=VDD}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l30_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPLE L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {powers the latch load while selected} -40 1060 0 0 0.15 0.15 {}
N 280 1030 280 1050 {lab=STB}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l31_0 lab=STB}
N 280 970 280 950 {lab=VDD}
C {devices/lab_pin.sym} 280 950 0 0 {name=l31_1 lab=VDD}
N 240 1000 220 1000 {lab=ST}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l31_2 lab=ST}
N 280 1000 300 1000 {lab=VDD}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l31_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MPSI L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {latch inverter, minimum} 220 1060 0 0 0.15 0.15 {}
N 540 970 540 950 {lab=STB}
C {devices/lab_pin.sym} 540 950 0 0 {name=l32_0 lab=STB}
N 540 1030 540 1050 {lab=VSS}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l32_1 lab=VSS}
N 500 1000 480 1000 {lab=ST}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l32_2 lab=ST}
N 540 1000 560 1000 {lab=VSS}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l32_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MNSI L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {latch inverter, minimum} 480 1060 0 0 0.15 0.15 {}
N 800 1030 800 1050 {lab=ST}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l33_0 lab=ST}
N 800 970 800 950 {lab=VDD}
C {devices/lab_pin.sym} 800 950 0 0 {name=l33_1 lab=VDD}
N 760 1000 740 1000 {lab=SEL}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l33_2 lab=SEL}
N 800 1000 820 1000 {lab=VDD}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l33_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MPSR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {resets the latch while deselected} 740 1060 0 0 0.15 0.15 {}
