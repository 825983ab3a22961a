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
N 20 30 20 50 {lab=P1X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_0 lab=P1X}
N 20 -30 20 -50 {lab=BL}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_1 lab=BL}
N -20 0 -40 0 {lab=RN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=RN}
N 20 0 40 0 {lab=VDDA}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPB copy, first of a series pair} -40 60 0 0 0.15 0.15 {}
N 280 30 280 50 {lab=RNB}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_0 lab=RNB}
N 280 -30 280 -50 {lab=P1X}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_1 lab=P1X}
N 240 0 220 0 {lab=RN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=RN}
N 280 0 300 0 {lab=VDDA}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP1B L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPB copy, second of a series pair} 220 60 0 0 0.15 0.15 {}
N 540 30 540 50 {lab=P1Y}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_0 lab=P1Y}
N 540 -30 540 -50 {lab=BL}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_1 lab=BL}
N 500 0 480 0 {lab=RN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=RN}
N 540 0 560 0 {lab=VDDA}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP1C L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPB copy, parallel branch} 480 60 0 0 0.15 0.15 {}
N 800 30 800 50 {lab=RNB}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_0 lab=RNB}
N 800 -30 800 -50 {lab=P1Y}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_1 lab=P1Y}
N 760 0 740 0 {lab=RN}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=RN}
N 800 0 820 0 {lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP1D L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPB copy, parallel branch} 740 60 0 0 0.15 0.15 {}
N 1060 -30 1060 -50 {lab=N1X}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_0 lab=N1X}
N 1060 30 1060 50 {lab=REF}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_1 lab=REF}
N 1020 0 1000 0 {lab=RN}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=RN}
N 1060 0 1080 0 {lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN1A L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNA copy, passes V_WL from REF to RNB} 1000 60 0 0 0.15 0.15 {}
N 1320 -30 1320 -50 {lab=RNB}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_0 lab=RNB}
N 1320 30 1320 50 {lab=N1X}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_1 lab=N1X}
N 1280 0 1260 0 {lab=RN}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=RN}
N 1320 0 1340 0 {lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN1B L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNA copy, series pair} 1260 60 0 0 0.15 0.15 {}
N 20 170 20 150 {lab=N1Y}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6_0 lab=N1Y}
N 20 230 20 250 {lab=REF}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_1 lab=REF}
N -20 200 -40 200 {lab=RN}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6_2 lab=RN}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 0 {name=l6_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1C L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNA copy, parallel branch} -40 260 0 0 0.15 0.15 {}
N 280 170 280 150 {lab=RNB}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7_0 lab=RNB}
N 280 230 280 250 {lab=N1Y}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_1 lab=N1Y}
N 240 200 220 200 {lab=RN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_2 lab=RN}
N 280 200 300 200 {lab=VSS}
C {devices/lab_pin.sym} 300 200 0 0 {name=l7_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MN1D L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNA copy, parallel branch} 220 260 0 0 0.15 0.15 {}
N 540 230 540 250 {lab=P2X}
C {devices/lab_pin.sym} 540 250 0 0 {name=l8_0 lab=P2X}
N 540 170 540 150 {lab=BLB}
C {devices/lab_pin.sym} 540 150 0 0 {name=l8_1 lab=BLB}
N 500 200 480 200 {lab=RNB}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8_2 lab=RNB}
N 540 200 560 200 {lab=VDDA}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MP2A L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPA copy, carries the reference current from BLB} 480 260 0 0 0.15 0.15 {}
N 800 230 800 250 {lab=RN}
C {devices/lab_pin.sym} 800 250 0 0 {name=l9_0 lab=RN}
N 800 170 800 150 {lab=P2X}
C {devices/lab_pin.sym} 800 150 0 0 {name=l9_1 lab=P2X}
N 760 200 740 200 {lab=RNB}
C {devices/lab_pin.sym} 740 200 0 0 {name=l9_2 lab=RNB}
N 800 200 820 200 {lab=VDDA}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MP2B L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPA copy, series pair} 740 260 0 0 0.15 0.15 {}
N 1060 230 1060 250 {lab=P2Y}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l10_0 lab=P2Y}
N 1060 170 1060 150 {lab=BLB}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10_1 lab=BLB}
N 1020 200 1000 200 {lab=RNB}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l10_2 lab=RNB}
N 1060 200 1080 200 {lab=VDDA}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l10_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MP2C L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPA copy, parallel branch} 1000 260 0 0 0.15 0.15 {}
N 1320 230 1320 250 {lab=RN}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l11_0 lab=RN}
N 1320 170 1320 150 {lab=P2Y}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l11_1 lab=P2Y}
N 1280 200 1260 200 {lab=RNB}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l11_2 lab=RNB}
N 1320 200 1340 200 {lab=VDDA}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l11_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MP2D L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cell MPA copy, parallel branch} 1260 260 0 0 0.15 0.15 {}
N 20 370 20 350 {lab=N2X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12_0 lab=N2X}
N 20 430 20 450 {lab=REFSET}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_1 lab=REFSET}
N -20 400 -40 400 {lab=RNB}
C {devices/lab_pin.sym} -40 400 0 0 {name=l12_2 lab=RNB}
N 20 400 40 400 {lab=VSS}
C {devices/lab_pin.sym} 40 400 0 0 {name=l12_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2A L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNB copy, sinks the reference current into REFSET} -40 460 0 0 0.15 0.15 {}
N 280 370 280 350 {lab=RN}
C {devices/lab_pin.sym} 280 350 0 0 {name=l13_0 lab=RN}
N 280 430 280 450 {lab=N2X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l13_1 lab=N2X}
N 240 400 220 400 {lab=RNB}
C {devices/lab_pin.sym} 220 400 0 0 {name=l13_2 lab=RNB}
N 280 400 300 400 {lab=VSS}
C {devices/lab_pin.sym} 300 400 0 0 {name=l13_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MN2B L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNB copy, series pair} 220 460 0 0 0.15 0.15 {}
N 540 370 540 350 {lab=N2Y}
C {devices/lab_pin.sym} 540 350 0 0 {name=l14_0 lab=N2Y}
N 540 430 540 450 {lab=REFSET}
C {devices/lab_pin.sym} 540 450 0 0 {name=l14_1 lab=REFSET}
N 500 400 480 400 {lab=RNB}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14_2 lab=RNB}
N 540 400 560 400 {lab=VSS}
C {devices/lab_pin.sym} 560 400 0 0 {name=l14_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MN2C L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNB copy, parallel branch} 480 460 0 0 0.15 0.15 {}
N 800 370 800 350 {lab=RN}
C {devices/lab_pin.sym} 800 350 0 0 {name=l15_0 lab=RN}
N 800 430 800 450 {lab=N2Y}
C {devices/lab_pin.sym} 800 450 0 0 {name=l15_1 lab=N2Y}
N 760 400 740 400 {lab=RNB}
C {devices/lab_pin.sym} 740 400 0 0 {name=l15_2 lab=RNB}
N 800 400 820 400 {lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l15_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MN2D L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {cell MNB copy, parallel branch} 740 460 0 0 0.15 0.15 {}
N 1060 370 1060 350 {lab=RNB}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l16_0 lab=RNB}
N 1060 430 1060 450 {lab=VSS}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l16_1 lab=VSS}
N 1020 400 1000 400 {lab=REFSET}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l16_2 lab=REFSET}
N 1060 400 1080 400 {lab=VSS}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l16_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MNP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {preset pull-down on RNB while REFSET is high; off in every read} 1000 460 0 0 0.15 0.15 {}
