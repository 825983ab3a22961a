v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -120 190 0 0 {name=p1 lab=SA}
C {devices/ipin.sym} -120 310 0 0 {name=p2 lab=SB}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 980 560 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} 980 840 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} 980 1120 0 0 {name=p6 lab=TRIM2}
C {devices/opin.sym} 1400 120 0 0 {name=p7 lab=WL}
C {devices/ipin.sym} 1400 -160 0 0 {name=p10 lab=PB}
C {devices/iopin.sym} -120 -180 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -120 380 0 1 {name=p9 lab=VSS}
N -120 -180 20 -180 {lab=VDD}
N 20 -180 240 -180 {lab=VDD}
N 240 -180 460 -180 {lab=VDD}
N 460 -180 720 -180 {lab=VDD}
N 720 -180 960 -180 {lab=VDD}
N 1880 -380 1920 -380 {lab=VDD}
N 1920 -380 2420 -380 {lab=VDD}
N 2420 -380 2600 -380 {lab=VDD}
N 2600 -380 2820 -380 {lab=VDD}
N -120 380 20 380 {lab=VSS}
N 20 380 720 380 {lab=VSS}
N 720 380 960 380 {lab=VSS}
N 960 380 1180 380 {lab=VSS}
N 20 -110 20 -180 {lab=VDD}
N 20 -80 20 -110 {lab=VDD}
N 20 -50 20 0 {lab=X}
N 240 -110 240 -180 {lab=VDD}
N 240 -80 240 -110 {lab=VDD}
N 240 -50 240 0 {lab=X}
N 460 -110 460 -180 {lab=VDD}
N 460 -80 460 -110 {lab=VDD}
N 460 -50 460 0 {lab=X}
N 20 0 240 0 {lab=X}
N 240 0 460 0 {lab=X}
N 20 0 20 40 {lab=X}
N 20 100 20 130 {lab=NX1}
N 20 130 20 160 {lab=NX1}
N 20 220 20 250 {lab=NX2}
N 20 250 20 280 {lab=NX2}
N 20 340 20 380 {lab=VSS}
N 20 310 20 340 {lab=VSS}
N 20 70 110 70 {lab=VSS}
N 20 190 110 190 {lab=VSS}
N -20 -80 -40 -80 {lab=EN}
N -40 -80 -40 0 {lab=EN}
N -40 0 -40 70 {lab=EN}
N -40 70 -20 70 {lab=EN}
N -120 0 -40 0 {lab=EN}
N -120 190 -20 190 {lab=SA}
N -120 310 -20 310 {lab=SB}
N 200 -80 170 -80 {lab=SA}
N 420 -80 390 -80 {lab=SB}
N 720 -100 720 -180 {lab=VDD}
N 720 100 720 380 {lab=VSS}
N 720 -70 720 -100 {lab=VDD}
N 720 70 720 100 {lab=VSS}
N 680 -70 660 -70 {lab=X}
N 660 -70 660 0 {lab=X}
N 660 0 660 70 {lab=X}
N 660 70 680 70 {lab=X}
N 720 -40 720 0 {lab=SEL}
N 720 0 720 40 {lab=SEL}
N 460 0 600 0 {lab=X}
N 600 0 660 0 {lab=X}
N 960 -100 960 -180 {lab=VDD}
N 960 100 960 380 {lab=VSS}
N 960 -70 960 -100 {lab=VDD}
N 960 70 960 100 {lab=VSS}
N 920 -70 900 -70 {lab=SEL}
N 900 -70 900 0 {lab=SEL}
N 900 0 900 70 {lab=SEL}
N 900 70 920 70 {lab=SEL}
N 960 -40 960 0 {lab=PDG}
N 960 0 960 40 {lab=PDG}
N 720 0 840 0 {lab=SEL}
N 840 0 900 0 {lab=SEL}
N 960 0 1060 0 {lab=PDG}
N 1060 0 1100 0 {lab=PDG}
N 1100 0 1100 70 {lab=PDG}
N 1100 70 1140 70 {lab=PDG}
N 1180 100 1180 380 {lab=VSS}
N 1180 70 1180 100 {lab=VSS}
N 1180 40 1180 0 {lab=WL}
N 1180 0 1400 0 {lab=WL}
N 1400 0 1720 0 {lab=WL}
N 1720 0 1920 0 {lab=WL}
N 1920 0 2200 0 {lab=WL}
N 1400 0 1400 120 {lab=WL}
N 1720 -100 1760 -100 {lab=VPR}
C {devices/lab_pin.sym} 1760 -100 0 1 {name=l40 lab=VPR}
N 1720 -70 1720 -100 {lab=VPR}
N 1720 -40 1720 0 {lab=WL}
N 1680 -70 1650 -70 {lab=PDG}
N 1720 0 1720 260 {lab=WL}
N 1720 260 1720 300 {lab=WL}
N 1760 330 1800 330 {lab=WL}
N 1800 330 1800 260 {lab=WL}
N 1800 260 1720 260 {lab=WL}
N 1720 330 1630 330 {lab=VSS}
N 1720 360 1720 420 {lab=VM}
N 1400 420 1560 420 {lab=VM}
N 1560 420 1720 420 {lab=VM}
N 1720 420 2420 420 {lab=VM}
N 1400 530 1400 420 {lab=VM}
N 1400 590 1400 700 {lab=R1}
N 1720 530 1720 420 {lab=VM}
N 1720 590 1720 700 {lab=R1}
N 1400 700 1560 700 {lab=R1}
N 1560 700 1720 700 {lab=R1}
N 1400 560 1490 560 {lab=VSS}
N 1720 560 1810 560 {lab=VSS}
N 1680 560 1640 560 {lab=VDD}
N 1400 810 1400 700 {lab=R1}
N 1400 870 1400 980 {lab=R2}
N 1720 810 1720 700 {lab=R1}
N 1720 870 1720 980 {lab=R2}
N 1400 980 1560 980 {lab=R2}
N 1560 980 1720 980 {lab=R2}
N 1400 840 1490 840 {lab=VSS}
N 1720 840 1810 840 {lab=VSS}
N 1680 840 1640 840 {lab=VDD}
N 1400 1090 1400 980 {lab=R2}
N 1400 1150 1400 1260 {lab=VSS}
N 1720 1090 1720 980 {lab=R2}
N 1720 1150 1720 1260 {lab=VSS}
N 1400 1120 1400 1150 {lab=VSS}
N 1720 1120 1810 1120 {lab=VSS}
N 1680 1120 1640 1120 {lab=VDD}
N 1400 1260 1720 1260 {lab=VSS}
N 1120 490 1120 460 {lab=VDD}
N 1120 630 1120 660 {lab=VSS}
N 1080 490 1060 490 {lab=TRIM0}
N 1060 490 1060 560 {lab=TRIM0}
N 1060 560 1060 630 {lab=TRIM0}
N 1060 630 1080 630 {lab=TRIM0}
N 1120 520 1120 560 {lab=TB0}
N 1120 560 1120 600 {lab=TB0}
N 980 560 1060 560 {lab=TRIM0}
N 1120 560 1240 560 {lab=TB0}
N 1240 560 1360 560 {lab=TB0}
N 1120 770 1120 740 {lab=VDD}
N 1120 910 1120 940 {lab=VSS}
N 1080 770 1060 770 {lab=TRIM1}
N 1060 770 1060 840 {lab=TRIM1}
N 1060 840 1060 910 {lab=TRIM1}
N 1060 910 1080 910 {lab=TRIM1}
N 1120 800 1120 840 {lab=TB1}
N 1120 840 1120 880 {lab=TB1}
N 980 840 1060 840 {lab=TRIM1}
N 1120 840 1240 840 {lab=TB1}
N 1240 840 1360 840 {lab=TB1}
N 1120 1050 1120 1020 {lab=VDD}
N 1120 1190 1120 1220 {lab=VSS}
N 1080 1050 1060 1050 {lab=TRIM2}
N 1060 1050 1060 1120 {lab=TRIM2}
N 1060 1120 1060 1190 {lab=TRIM2}
N 1060 1190 1080 1190 {lab=TRIM2}
N 1120 1080 1120 1120 {lab=TB2}
N 1120 1120 1120 1160 {lab=TB2}
N 980 1120 1060 1120 {lab=TRIM2}
N 1120 1120 1240 1120 {lab=TB2}
N 1240 1120 1360 1120 {lab=TB2}
N 1920 -330 1920 -380 {lab=VDD}
N 1920 -300 1920 -330 {lab=VDD}
N 1920 -270 1920 -200 {lab=BX}
N 1920 -200 1920 -130 {lab=BX}
N 1920 -200 2060 -200 {lab=BX}
N 2060 -200 2200 -200 {lab=BX}
N 2200 -200 2200 -130 {lab=BX}
N 1920 -70 1920 0 {lab=WL}
N 2200 -70 2200 0 {lab=WL}
N 1920 -100 1970 -100 {lab=VSS}
N 2200 -100 2290 -100 {lab=VDD}
N 1880 -300 1850 -300 {lab=PDG}
N 1880 -100 1850 -100 {lab=ST}
N 2160 -100 2110 -100 {lab=STB}
N 2420 -10 2460 -10 {lab=VPR}
C {devices/lab_pin.sym} 2460 -10 0 1 {name=l46 lab=VPR}
N 2420 20 2480 20 {lab=VDD}
C {devices/lab_pin.sym} 2480 20 0 1 {name=l50 lab=VDD}
N 2420 50 2420 90 {lab=SY}
N 2420 90 2420 130 {lab=SY}
N 2420 160 2510 160 {lab=VDD}
N 2420 190 2420 240 {lab=ST}
N 2420 240 2420 300 {lab=ST}
N 2420 360 2420 420 {lab=VM}
N 2420 330 2510 330 {lab=VSS}
N 1760 330 1800 330 {lab=WL}
N 1800 330 2380 330 {lab=WL}
N 2380 20 2340 20 {lab=PDG}
N 2380 160 2340 160 {lab=STB}
N 2600 90 2600 -380 {lab=VDD}
N 2600 120 2600 90 {lab=VDD}
N 2600 150 2600 240 {lab=ST}
N 2560 120 2520 120 {lab=SEL}
N 2820 140 2820 -380 {lab=VDD}
N 2820 340 2820 400 {lab=VSS}
N 2820 170 2820 140 {lab=VDD}
N 2820 310 2820 340 {lab=VSS}
N 2780 170 2760 170 {lab=ST}
N 2760 170 2760 240 {lab=ST}
N 2760 240 2760 310 {lab=ST}
N 2760 310 2780 310 {lab=ST}
N 2820 200 2820 240 {lab=STB}
N 2820 240 2820 280 {lab=STB}
N 2420 240 2600 240 {lab=ST}
N 2600 240 2690 240 {lab=ST}
N 2690 240 2760 240 {lab=ST}
N 2820 240 2900 240 {lab=STB}
C {devices/lab_pin.sym} 1880 -380 0 0 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPE L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 -80 0 0 {name=MPA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 -80 0 0 {name=MPB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=MNE L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 190 0 0 {name=MNA L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 310 0 0 {name=MNB L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 20 130 0 0 {name=lw_NX1_20_130 lab=NX1}
C {devices/lab_wire.sym} 20 250 0 0 {name=lw_NX2_20_250 lab=NX2}
C {devices/lab_pin.sym} 110 70 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 110 190 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 170 -80 0 0 {name=l4 lab=SA}
C {devices/lab_pin.sym} 390 -80 0 0 {name=l5 lab=SB}
T {NAND pull-up, one of three
in parallel} 30 -52 0 0 0.15 0.15 {}
T {NAND pull-up, one of three
in parallel} 250 -52 0 0 0.15 0.15 {}
T {NAND pull-up, one of three
in parallel} 470 -52 0 0 0.15 0.15 {}
T {three in series, 1.5 times
the single width for a
balanced fall} 30 98 0 0 0.15 0.15 {}
T {series NAND stack} 30 218 0 0 0.15 0.15 {}
T {series NAND stack} 30 338 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -70 0 0 {name=MPS L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 70 0 0 {name=MNS L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {first stage, fanout
about 5 into the second} 730 -42 0 0 0.15 0.15 {}
T {first stage} 730 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 600 0 0 0 {name=lw_X_600_0 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -70 0 0 {name=MPG L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 940 70 0 0 {name=MNG L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {drives the pull-down gate
and the divider switches} 970 -42 0 0 0.15 0.15 {}
T {turns the pull-down off
fast, which starts the
rise} 970 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 840 0 0 0 {name=lw_SEL_840_0 lab=SEL}
C {sky130_fd_pr/nfet_01v8.sym} 1160 70 0 0 {name=MNPD L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 1060 0 0 0 {name=lw_PDG_1060_0 lab=PDG}
T {holds SBN low between reads.
SBN carries no cell current,
so a tenth of the row driver's
80 um, whose gate charge
cost 7 uA at 25 MHz} 1190 98 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -70 0 0 {name=MPDIV L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 -70 0 0 {name=l6 lab=PDG}
T {switch from the rail VPR,
the row driver's} 1730 -42 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 330 0 1 {name=MND L=0.15 W=12 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1630 330 0 0 {name=l7 lab=VSS}
T {diode at minimum length,
because its gate area is the
largest load on the line} 1710 358 0 1 0.15 0.15 {}
C {devices/lab_wire.sym} 1560 420 0 0 {name=lw_VM_1560_420 lab=VM}
C {sky130_fd_pr/nfet_01v8.sym} 1380 560 0 0 {name=MNT0 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 560 2 1 {name=MNR0 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 1560 700 0 0 {name=lw_R1_1560_700 lab=R1}
C {devices/lab_pin.sym} 1490 560 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1810 560 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1640 560 0 0 {name=l10 lab=VDD}
T {bypass of segment 0, wide
against the segment
resistance} 1410 588 0 0 0.15 0.15 {}
T {trim segment of one step,
shorted below code 1} 1730 588 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 840 0 0 {name=MNT1 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 840 2 1 {name=MNR1 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 1560 980 0 0 {name=lw_R2_1560_980 lab=R2}
C {devices/lab_pin.sym} 1490 840 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1810 840 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1640 840 0 0 {name=l13 lab=VDD}
T {bypass of segment 1} 1410 868 0 0 0.15 0.15 {}
T {trim segment of two steps} 1730 868 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1120 0 0 {name=MNT2 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1120 2 1 {name=MNR2 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1810 1120 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1640 1120 0 0 {name=l15 lab=VDD}
T {bypass of segment 2} 1410 1148 0 0 0.15 0.15 {}
T {trim segment of four steps} 1730 1148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1400 1260 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 490 0 0 {name=MPT0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 630 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static, minimum} 1130 518 0 0 0.15 0.15 {}
T {static, minimum} 1160 658 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 460 0 0 {name=lr_VDD_1120_460 lab=VDD}
C {devices/lab_pin.sym} 1120 660 0 0 {name=lr_VSS_1120_660 lab=VSS}
C {devices/lab_wire.sym} 1240 560 0 0 {name=lw_TB0_1240_560 lab=TB0}
C {sky130_fd_pr/pfet_01v8.sym} 1100 770 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 910 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static, minimum} 1130 798 0 0 0.15 0.15 {}
T {static, minimum} 1160 938 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 740 0 0 {name=lr_VDD_1120_740 lab=VDD}
C {devices/lab_pin.sym} 1120 940 0 0 {name=lr_VSS_1120_940 lab=VSS}
C {devices/lab_wire.sym} 1240 840 0 0 {name=lw_TB1_1240_840 lab=TB1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1050 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1190 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static, minimum} 1130 1078 0 0 0.15 0.15 {}
T {static, minimum} 1160 1218 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 1020 0 0 {name=lr_VDD_1120_1020 lab=VDD}
C {devices/lab_pin.sym} 1120 1220 0 0 {name=lr_VSS_1120_1220 lab=VSS}
C {devices/lab_wire.sym} 1240 1120 0 0 {name=lw_TB2_1240_1120 lab=TB2}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MPBO L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MNBS L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -100 0 0 {name=MPBP L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 2060 -200 0 0 {name=lw_BX_2060_-200 lab=BX}
C {devices/lab_pin.sym} 1970 -100 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 2290 -100 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1850 -300 0 0 {name=l19 lab=PDG}
C {devices/lab_pin.sym} 1850 -100 0 0 {name=l20 lab=ST}
C {devices/lab_pin.sym} 2110 -100 0 0 {name=l21 lab=STB}
T {boost switch, on while
selected} 1930 -272 0 0 0.15 0.15 {}
T {boost follower, fades as
ST falls and as the line
rises} 1930 -66 0 0 0.15 0.15 {}
T {PMOS half of the boost,
reaches the upper codes at
1.62 V where the follower
cannot} 2210 -72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 20 0 0 {name=MPLE L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 160 0 0 {name=MPLD L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2400 330 0 0 {name=MNDT L=0.15 W=12 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2580 120 0 0 {name=MPSR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 2420 90 0 0 {name=lw_SY_2420_90 lab=SY}
C {devices/lab_pin.sym} 2510 160 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 2510 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2340 20 0 0 {name=l24 lab=PDG}
C {devices/lab_pin.sym} 2340 160 0 0 {name=l25 lab=STB}
C {devices/lab_pin.sym} 2520 120 0 0 {name=l26 lab=SEL}
C {sky130_fd_pr/pfet_01v8.sym} 2800 170 0 0 {name=MPSI L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2800 310 0 0 {name=MNSI L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {latch inverter, minimum} 2830 198 0 0 0.15 0.15 {}
T {latch inverter, minimum} 2830 338 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2690 240 0 0 {name=lw_ST_2690_240 lab=ST}
C {devices/lab_pin.sym} 2820 400 0 0 {name=lr_VSS_2820_400 lab=VSS}
C {devices/lab_pin.sym} 2900 240 0 1 {name=l27 lab=STB}
T {powers the latch load from
the rail while selected; n-well
on VDD like MPLD's} 2430 48 0 0 0.15 0.15 {}
T {latch load, about a third of
the divider current} 2430 188 0 0 0.15 0.15 {}
T {copy of the divider diode,
trips when the diode carries
about half the divider current} 2430 358 0 0 0.15 0.15 {}
T {resets the latch while
deselected} 2610 148 0 0 0.15 0.15 {}
T {ROW NAND} -120 -260 0 0 0.35 0.35 {layer=4}
T {BUFFERS} 620 -260 0 0 0.35 0.35 {layer=4}
T {LINE PULL-DOWN} 1060 -260 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPCS L=0.5 W=15.54 nf=1 ad=4.5066 as=4.5066 pd=31.66 ps=31.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 1520 -230 1520 -260 {lab=VDD}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l41 lab=VDD}
N 1520 -200 1560 -200 {lab=VDD}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l42 lab=VDD}
N 1480 -200 1440 -200 {lab=PB}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l43 lab=PB}
N 1400 -160 1440 -160 {lab=PB}
C {devices/lab_pin.sym} 1440 -160 0 1 {name=l44 lab=PB}
N 1520 -170 1520 -140 {lab=VPR}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l45 lab=VPR}
T {rail source, a ladder's
(wlladder MPCS), set by
the bias (wlbias)} 1570 -240 0 0 0.15 0.15 {}
T {DIVIDER} 1620 -260 0 0 0.35 0.35 {layer=4}
T {TRIM INVERTERS} 900 440 0 0 0.35 0.35 {layer=4}
T {BOOST STOPPED BY THE DIVIDER CURRENT} 1840 -540 0 0 0.35 0.35 {layer=4}
T {MNDT mirrors the divider diode, so the latch trips as the diode starts to take
the current near V_WL, at any code and corner.} 1840 -495 0 0 0.2 0.2 {}
T {The row driver with a ladder and rail source of its own, at the row driver's sizes but for MNPD. SBN carries
only the 34 sink gates of the read path, about 115 fF, no more than a word line of 16 cells, and
no DC current. The divider runs for the whole of sense_en, so its current is the read's largest.} -120 -370 0 0 0.2 0.2 {}
