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
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPDIV L=1 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {long pull-up of about 70 uA at tt and 35 uA at ss, the holding current of the line} 1260 260 0 0 0.15 0.15 {}
N 20 370 20 350 {lab=WL}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12_0 lab=WL}
N 20 430 20 450 {lab=VM}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_1 lab=VM}
N -20 400 -40 400 {lab=WL}
C {devices/lab_pin.sym} -40 400 0 0 {name=l12_2 lab=WL}
N 20 400 40 400 {lab=VSS}
C {devices/lab_pin.sym} 40 400 0 0 {name=l12_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MND L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {diode near the NMOS threshold, width sets the level of code 0} -40 460 0 0 0.15 0.15 {}
N 280 370 280 350 {lab=R1}
C {devices/lab_pin.sym} 280 350 0 0 {name=l13_0 lab=R1}
N 280 430 280 450 {lab=VM}
C {devices/lab_pin.sym} 280 450 0 0 {name=l13_1 lab=VM}
N 240 400 220 400 {lab=VDD}
C {devices/lab_pin.sym} 220 400 0 0 {name=l13_2 lab=VDD}
N 280 400 300 400 {lab=VSS}
C {devices/lab_pin.sym} 300 400 0 0 {name=l13_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNR0 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {trim segment of one step, about 28 mV at tt} 220 460 0 0 0.15 0.15 {}
N 540 370 540 350 {lab=R2}
C {devices/lab_pin.sym} 540 350 0 0 {name=l14_0 lab=R2}
N 540 430 540 450 {lab=R1}
C {devices/lab_pin.sym} 540 450 0 0 {name=l14_1 lab=R1}
N 500 400 480 400 {lab=VDD}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14_2 lab=VDD}
N 540 400 560 400 {lab=VSS}
C {devices/lab_pin.sym} 560 400 0 0 {name=l14_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNR1 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {trim segment of two steps} 480 460 0 0 0.15 0.15 {}
N 800 370 800 350 {lab=VSS}
C {devices/lab_pin.sym} 800 350 0 0 {name=l15_0 lab=VSS}
N 800 430 800 450 {lab=R2}
C {devices/lab_pin.sym} 800 450 0 0 {name=l15_1 lab=R2}
N 760 400 740 400 {lab=VDD}
C {devices/lab_pin.sym} 740 400 0 0 {name=l15_2 lab=VDD}
N 800 400 820 400 {lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l15_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MNR2 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {trim segment of four steps} 740 460 0 0 0.15 0.15 {}
N 1060 370 1060 350 {lab=VM}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l16_0 lab=VM}
N 1060 430 1060 450 {lab=R1}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l16_1 lab=R1}
N 1020 400 1000 400 {lab=TB0}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l16_2 lab=TB0}
N 1060 400 1080 400 {lab=VSS}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l16_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MNT0 L=0.15 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {bypass of segment 0, a twentieth of the segment resistance} 1000 460 0 0 0.15 0.15 {}
N 1320 370 1320 350 {lab=R1}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l17_0 lab=R1}
N 1320 430 1320 450 {lab=R2}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l17_1 lab=R2}
N 1280 400 1260 400 {lab=TB1}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l17_2 lab=TB1}
N 1320 400 1340 400 {lab=VSS}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l17_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNT1 L=0.15 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {bypass of segment 1} 1260 460 0 0 0.15 0.15 {}
N 20 570 20 550 {lab=R2}
C {devices/lab_pin.sym} 20 550 0 0 {name=l18_0 lab=R2}
N 20 630 20 650 {lab=VSS}
C {devices/lab_pin.sym} 20 650 0 0 {name=l18_1 lab=VSS}
N -20 600 -40 600 {lab=TB2}
C {devices/lab_pin.sym} -40 600 0 0 {name=l18_2 lab=TB2}
N 20 600 40 600 {lab=VSS}
C {devices/lab_pin.sym} 40 600 0 0 {name=l18_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNT2 L=0.15 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {bypass of segment 2} -40 660 0 0 0.15 0.15 {}
N 280 630 280 650 {lab=TB0}
C {devices/lab_pin.sym} 280 650 0 0 {name=l19_0 lab=TB0}
N 280 570 280 550 {lab=VDD}
C {devices/lab_pin.sym} 280 550 0 0 {name=l19_1 lab=VDD}
N 240 600 220 600 {lab=TRIM0}
C {devices/lab_pin.sym} 220 600 0 0 {name=l19_2 lab=TRIM0}
N 280 600 300 600 {lab=VDD}
C {devices/lab_pin.sym} 300 600 0 0 {name=l19_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MPT0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {static, wider for the bypass gates of both dividers} 220 660 0 0 0.15 0.15 {}
N 540 570 540 550 {lab=TB0}
C {devices/lab_pin.sym} 540 550 0 0 {name=l20_0 lab=TB0}
N 540 630 540 650 {lab=VSS}
C {devices/lab_pin.sym} 540 650 0 0 {name=l20_1 lab=VSS}
N 500 600 480 600 {lab=TRIM0}
C {devices/lab_pin.sym} 480 600 0 0 {name=l20_2 lab=TRIM0}
N 540 600 560 600 {lab=VSS}
C {devices/lab_pin.sym} 560 600 0 0 {name=l20_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static} 480 660 0 0 0.15 0.15 {}
N 800 630 800 650 {lab=TB1}
C {devices/lab_pin.sym} 800 650 0 0 {name=l21_0 lab=TB1}
N 800 570 800 550 {lab=VDD}
C {devices/lab_pin.sym} 800 550 0 0 {name=l21_1 lab=VDD}
N 760 600 740 600 {lab=TRIM1}
C {devices/lab_pin.sym} 740 600 0 0 {name=l21_2 lab=TRIM1}
N 800 600 820 600 {lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l21_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MPT1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {static, wider for the bypass gates of both dividers} 740 660 0 0 0.15 0.15 {}
N 1060 570 1060 550 {lab=TB1}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l22_0 lab=TB1}
N 1060 630 1060 650 {lab=VSS}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l22_1 lab=VSS}
N 1020 600 1000 600 {lab=TRIM1}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l22_2 lab=TRIM1}
N 1060 600 1080 600 {lab=VSS}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l22_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static} 1000 660 0 0 0.15 0.15 {}
N 1320 630 1320 650 {lab=TB2}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l23_0 lab=TB2}
N 1320 570 1320 550 {lab=VDD}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l23_1 lab=VDD}
N 1280 600 1260 600 {lab=TRIM2}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l23_2 lab=TRIM2}
N 1320 600 1340 600 {lab=VDD}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l23_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPT2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {static, wider for the bypass gates of both dividers} 1260 660 0 0 0.15 0.15 {}
N 20 770 20 750 {lab=TB2}
C {devices/lab_pin.sym} 20 750 0 0 {name=l24_0 lab=TB2}
N 20 830 20 850 {lab=VSS}
C {devices/lab_pin.sym} 20 850 0 0 {name=l24_1 lab=VSS}
N -20 800 -40 800 {lab=TRIM2}
C {devices/lab_pin.sym} -40 800 0 0 {name=l24_2 lab=TRIM2}
N 20 800 40 800 {lab=VSS}
C {devices/lab_pin.sym} 40 800 0 0 {name=l24_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static} -40 860 0 0 0.15 0.15 {}
N 280 830 280 850 {lab=WL}
C {devices/lab_pin.sym} 280 850 0 0 {name=l25_0 lab=WL}
N 280 770 280 750 {lab=VDD}
C {devices/lab_pin.sym} 280 750 0 0 {name=l25_1 lab=VDD}
N 240 800 220 800 {lab=BPG}
C {devices/lab_pin.sym} 220 800 0 0 {name=l25_2 lab=BPG}
N 280 800 300 800 {lab=VDD}
C {devices/lab_pin.sym} 300 800 0 0 {name=l25_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MPBC L=1 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {boost pull-up, 1.25 times the divider pull-up} 220 860 0 0 0.15 0.15 {}
N 540 770 540 750 {lab=WL}
C {devices/lab_pin.sym} 540 750 0 0 {name=l26_0 lab=WL}
N 540 830 540 850 {lab=CM}
C {devices/lab_pin.sym} 540 850 0 0 {name=l26_1 lab=CM}
N 500 800 480 800 {lab=WL}
C {devices/lab_pin.sym} 480 800 0 0 {name=l26_2 lab=WL}
N 540 800 560 800 {lab=VSS}
C {devices/lab_pin.sym} 560 800 0 0 {name=l26_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNDC L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {boost diode at a lower current density than MND, so the boost level stays below the code} 480 860 0 0 0.15 0.15 {}
N 800 770 800 750 {lab=C2}
C {devices/lab_pin.sym} 800 750 0 0 {name=l27_0 lab=C2}
N 800 830 800 850 {lab=CM}
C {devices/lab_pin.sym} 800 850 0 0 {name=l27_1 lab=CM}
N 760 800 740 800 {lab=VDD}
C {devices/lab_pin.sym} 740 800 0 0 {name=l27_2 lab=VDD}
N 800 800 820 800 {lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l27_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MNC1 L=1 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {copy of the two-step segment at the boost current} 740 860 0 0 0.15 0.15 {}
N 1060 770 1060 750 {lab=CM}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l28_0 lab=CM}
N 1060 830 1060 850 {lab=C2}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l28_1 lab=C2}
N 1020 800 1000 800 {lab=TB1}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l28_2 lab=TB1}
N 1060 800 1080 800 {lab=VSS}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l28_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MNU1 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {bypass of the copied two-step segment, small to keep the charge of the copy nodes low} 1000 860 0 0 0.15 0.15 {}
N 1320 770 1320 750 {lab=CF}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l29_0 lab=CF}
N 1320 830 1320 850 {lab=C2}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l29_1 lab=C2}
N 1280 800 1260 800 {lab=VDD}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l29_2 lab=VDD}
N 1320 800 1340 800 {lab=VSS}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l29_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MNC2 L=2 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {copy of the four-step segment} 1260 860 0 0 0.15 0.15 {}
N 20 970 20 950 {lab=C2}
C {devices/lab_pin.sym} 20 950 0 0 {name=l30_0 lab=C2}
N 20 1030 20 1050 {lab=CF}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l30_1 lab=CF}
N -20 1000 -40 1000 {lab=TB2}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l30_2 lab=TB2}
N 20 1000 40 1000 {lab=VSS}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l30_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNU2 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {bypass of the copied four-step segment} -40 1060 0 0 0.15 0.15 {}
N 280 970 280 950 {lab=CF}
C {devices/lab_pin.sym} 280 950 0 0 {name=l31_0 lab=CF}
N 280 1030 280 1050 {lab=VSS}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l31_1 lab=VSS}
N 240 1000 220 1000 {lab=BFT}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l31_2 lab=BFT}
N 280 1000 300 1000 {lab=VSS}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l31_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MNFC L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {foot of the boost divider, open outside the boost} 220 1060 0 0 0.15 0.15 {}
N 540 1030 540 1050 {lab=D1}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l32_0 lab=D1}
N 540 970 540 950 {lab=VDD}
C {devices/lab_pin.sym} 540 950 0 0 {name=l32_1 lab=VDD}
N 500 1000 480 1000 {lab=SEL}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l32_2 lab=SEL}
N 540 1000 560 1000 {lab=VDD}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l32_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MPD1 L=1.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {long delay stage, about 0.5 ns at tt} 480 1060 0 0 0.15 0.15 {}
N 800 970 800 950 {lab=D1}
C {devices/lab_pin.sym} 800 950 0 0 {name=l33_0 lab=D1}
N 800 1030 800 1050 {lab=VSS}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l33_1 lab=VSS}
N 760 1000 740 1000 {lab=SEL}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l33_2 lab=SEL}
N 800 1000 820 1000 {lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l33_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MND1 L=1.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {long delay stage} 740 1060 0 0 0.15 0.15 {}
N 1060 1030 1060 1050 {lab=D2}
C {devices/lab_pin.sym} 1060 1050 0 0 {name=l34_0 lab=D2}
N 1060 970 1060 950 {lab=VDD}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l34_1 lab=VDD}
N 1020 1000 1000 1000 {lab=D1}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l34_2 lab=D1}
N 1060 1000 1080 1000 {lab=VDD}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l34_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MPD2 L=1.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {long delay stage} 1000 1060 0 0 0.15 0.15 {}
N 1320 970 1320 950 {lab=D2}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l35_0 lab=D2}
N 1320 1030 1320 1050 {lab=VSS}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=l35_1 lab=VSS}
N 1280 1000 1260 1000 {lab=D1}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l35_2 lab=D1}
N 1320 1000 1340 1000 {lab=VSS}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l35_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MND2 L=1.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {long delay stage} 1260 1060 0 0 0.15 0.15 {}
N 20 1230 20 1250 {lab=D3}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l36_0 lab=D3}
N 20 1170 20 1150 {lab=VDD}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l36_1 lab=VDD}
N -20 1200 -40 1200 {lab=D2}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l36_2 lab=D2}
N 20 1200 40 1200 {lab=VDD}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l36_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPD3 L=1.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {long delay stage} -40 1260 0 0 0.15 0.15 {}
N 280 1170 280 1150 {lab=D3}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l37_0 lab=D3}
N 280 1230 280 1250 {lab=VSS}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l37_1 lab=VSS}
N 240 1200 220 1200 {lab=D2}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l37_2 lab=D2}
N 280 1200 300 1200 {lab=VSS}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l37_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MND3 L=1.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {long delay stage} 220 1260 0 0 0.15 0.15 {}
N 540 1230 540 1250 {lab=BXN}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l38_0 lab=BXN}
N 540 1170 540 1150 {lab=VDD}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l38_1 lab=VDD}
N 500 1200 480 1200 {lab=SEL}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l38_2 lab=SEL}
N 540 1200 560 1200 {lab=VDD}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l38_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MPN1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {boost NAND, low from select until D3 falls} 480 1260 0 0 0.15 0.15 {}
N 800 1230 800 1250 {lab=BXN}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l39_0 lab=BXN}
N 800 1170 800 1150 {lab=VDD}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l39_1 lab=VDD}
N 760 1200 740 1200 {lab=D3}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l39_2 lab=D3}
N 800 1200 820 1200 {lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l39_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MPN2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {boost NAND} 740 1260 0 0 0.15 0.15 {}
N 1060 1170 1060 1150 {lab=BXN}
C {devices/lab_pin.sym} 1060 1150 0 0 {name=l40_0 lab=BXN}
N 1060 1230 1060 1250 {lab=NB}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l40_1 lab=NB}
N 1020 1200 1000 1200 {lab=SEL}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l40_2 lab=SEL}
N 1060 1200 1080 1200 {lab=VSS}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l40_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MNN1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {boost NAND series pair} 1000 1260 0 0 0.15 0.15 {}
N 1320 1170 1320 1150 {lab=NB}
C {devices/lab_pin.sym} 1320 1150 0 0 {name=l41_0 lab=NB}
N 1320 1230 1320 1250 {lab=VSS}
C {devices/lab_pin.sym} 1320 1250 0 0 {name=l41_1 lab=VSS}
N 1280 1200 1260 1200 {lab=D3}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l41_2 lab=D3}
N 1320 1200 1340 1200 {lab=VSS}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l41_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MNN2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {boost NAND series pair} 1260 1260 0 0 0.15 0.15 {}
N 20 1430 20 1450 {lab=BON}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l42_0 lab=BON}
N 20 1370 20 1350 {lab=VDD}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l42_1 lab=VDD}
N -20 1400 -40 1400 {lab=BXN}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l42_2 lab=BXN}
N 20 1400 40 1400 {lab=VDD}
C {devices/lab_pin.sym} 40 1400 0 0 {name=l42_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPBN L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {buffer, twice the NAND width} -40 1460 0 0 0.15 0.15 {}
N 280 1370 280 1350 {lab=BON}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l43_0 lab=BON}
N 280 1430 280 1450 {lab=VSS}
C {devices/lab_pin.sym} 280 1450 0 0 {name=l43_1 lab=VSS}
N 240 1400 220 1400 {lab=BXN}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l43_2 lab=BXN}
N 280 1400 300 1400 {lab=VSS}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l43_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=MNBN L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {buffer} 220 1460 0 0 0.15 0.15 {}
N 540 1430 540 1450 {lab=BPG}
C {devices/lab_pin.sym} 540 1450 0 0 {name=l44_0 lab=BPG}
N 540 1370 540 1350 {lab=VDD}
C {devices/lab_pin.sym} 540 1350 0 0 {name=l44_1 lab=VDD}
N 500 1400 480 1400 {lab=BON}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l44_2 lab=BON}
N 540 1400 560 1400 {lab=VDD}
C {devices/lab_pin.sym} 560 1400 0 0 {name=l44_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MPBG L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {drives the boost pull-up gate} 480 1460 0 0 0.15 0.15 {}
N 800 1370 800 1350 {lab=BPG}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l45_0 lab=BPG}
N 800 1430 800 1450 {lab=VSS}
C {devices/lab_pin.sym} 800 1450 0 0 {name=l45_1 lab=VSS}
N 760 1400 740 1400 {lab=BON}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l45_2 lab=BON}
N 800 1400 820 1400 {lab=VSS}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l45_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=MNBG L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {drives the boost pull-up gate} 740 1460 0 0 0.15 0.15 {}
N 1060 1430 1060 1450 {lab=BFT}
C {devices/lab_pin.sym} 1060 1450 0 0 {name=l46_0 lab=BFT}
N 1060 1370 1060 1350 {lab=VDD}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l46_1 lab=VDD}
N 1020 1400 1000 1400 {lab=BPG}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l46_2 lab=BPG}
N 1060 1400 1080 1400 {lab=VDD}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l46_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MPBF L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {drives the boost foot one stage after the pull-up} 1000 1460 0 0 0.15 0.15 {}
N 1320 1370 1320 1350 {lab=BFT}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l47_0 lab=BFT}
N 1320 1430 1320 1450 {lab=VSS}
C {devices/lab_pin.sym} 1320 1450 0 0 {name=l47_1 lab=VSS}
N 1280 1400 1260 1400 {lab=BPG}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l47_2 lab=BPG}
N 1320 1400 1340 1400 {lab=VSS}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l47_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MNBF L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {drives the boost foot one stage after the pull-up} 1260 1460 0 0 0.15 0.15 {}
