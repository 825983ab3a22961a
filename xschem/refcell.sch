v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from refcell.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=REF}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=REFSET}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
N 20 30 20 50 {lab=RNB}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_0 lab=RNB}
N 20 -30 20 -50 {lab=BL}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_1 lab=BL}
N -20 0 -40 0 {lab=RN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=RN}
N 20 0 40 0 {lab=VDDA}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPB copy, holds RNB high when the latch is the other way round; off in every read} -40 60 0 0 0.15 0.15 {}
N 280 -30 280 -50 {lab=RNB}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_0 lab=RNB}
N 280 30 280 50 {lab=REF}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_1 lab=REF}
N 240 0 220 0 {lab=RN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=RN}
N 280 0 300 0 {lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN1 L=0.5 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {passes REF to RNB and holds it there against MP1; one device of twice the cell width, because the 2x2 pass pushed about 10 fC into BLB at each REF edge} 220 60 0 0 0.15 0.15 {}
N 540 30 540 50 {lab=P2X}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_0 lab=P2X}
N 540 -30 540 -50 {lab=BLB}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_1 lab=BLB}
N 500 0 480 0 {lab=RNB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=RNB}
N 540 0 560 0 {lab=VDDA}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP2A L=0.15 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {carries the reference current from BLB; wider than the cell's MPA, because the series pair's body effect made the reference flip below the cell's disturb limit at ss and left I_R at 0.85 I_C} 480 60 0 0 0.15 0.15 {}
N 800 30 800 50 {lab=RN}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_0 lab=RN}
N 800 -30 800 -50 {lab=P2X}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_1 lab=P2X}
N 760 0 740 0 {lab=RNB}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=RNB}
N 800 0 820 0 {lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP2B L=0.15 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPA copy, series pair} 740 60 0 0 0.15 0.15 {}
N 1060 30 1060 50 {lab=P2Y}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_0 lab=P2Y}
N 1060 -30 1060 -50 {lab=BLB}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_1 lab=BLB}
N 1020 0 1000 0 {lab=RNB}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=RNB}
N 1060 0 1080 0 {lab=VDDA}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MP2C L=0.15 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPA copy, parallel branch} 1000 60 0 0 0.15 0.15 {}
N 1320 30 1320 50 {lab=RN}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_0 lab=RN}
N 1320 -30 1320 -50 {lab=P2Y}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_1 lab=P2Y}
N 1280 0 1260 0 {lab=RNB}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=RNB}
N 1320 0 1340 0 {lab=VDDA}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP2D L=0.15 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPA copy, parallel branch} 1260 60 0 0 0.15 0.15 {}
N 20 170 20 150 {lab=N2X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6_0 lab=N2X}
N 20 230 20 250 {lab=REFSET}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_1 lab=REFSET}
N -20 200 -40 200 {lab=RNB}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6_2 lab=RNB}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 0 {name=l6_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2A L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNB copy, sinks the reference current into REFSET} -40 260 0 0 0.15 0.15 {}
N 280 170 280 150 {lab=RN}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7_0 lab=RN}
N 280 230 280 250 {lab=N2X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_1 lab=N2X}
N 240 200 220 200 {lab=RNB}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_2 lab=RNB}
N 280 200 300 200 {lab=VSS}
C {devices/lab_pin.sym} 300 200 0 0 {name=l7_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MN2B L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNB copy, series pair} 220 260 0 0 0.15 0.15 {}
N 540 170 540 150 {lab=N2Y}
C {devices/lab_pin.sym} 540 150 0 0 {name=l8_0 lab=N2Y}
N 540 230 540 250 {lab=REFSET}
C {devices/lab_pin.sym} 540 250 0 0 {name=l8_1 lab=REFSET}
N 500 200 480 200 {lab=RNB}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8_2 lab=RNB}
N 540 200 560 200 {lab=VSS}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MN2C L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNB copy, parallel branch} 480 260 0 0 0.15 0.15 {}
N 800 170 800 150 {lab=RN}
C {devices/lab_pin.sym} 800 150 0 0 {name=l9_0 lab=RN}
N 800 230 800 250 {lab=N2Y}
C {devices/lab_pin.sym} 800 250 0 0 {name=l9_1 lab=N2Y}
N 760 200 740 200 {lab=RNB}
C {devices/lab_pin.sym} 740 200 0 0 {name=l9_2 lab=RNB}
N 800 200 820 200 {lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MN2D L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNB copy, parallel branch} 740 260 0 0 0.15 0.15 {}
N 1060 170 1060 150 {lab=RNB}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10_0 lab=RNB}
N 1060 230 1060 250 {lab=VSS}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l10_1 lab=VSS}
N 1020 200 1000 200 {lab=REFSET}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l10_2 lab=REFSET}
N 1060 200 1080 200 {lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l10_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {preset pull-down on RNB while REFSET is high; off in every read} 1000 260 0 0 0.15 0.15 {}
