v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from vblgen.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=TRIMBL0}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=TRIMBL1}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=TRIMBL2}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=WRITE_EN}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=VBL_BIAS}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=VSS}
N 20 30 20 50 {lab=ENB}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_0 lab=ENB}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_1 lab=VDD}
N -20 0 -40 0 {lab=WRITE_EN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=WRITE_EN}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {static enable inverter, minimum} -40 60 0 0 0.15 0.15 {}
N 280 -30 280 -50 {lab=ENB}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_0 lab=ENB}
N 280 30 280 50 {lab=VSS}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_1 lab=VSS}
N 240 0 220 0 {lab=WRITE_EN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=WRITE_EN}
N 280 0 300 0 {lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {static enable inverter, minimum} 220 60 0 0 0.15 0.15 {}
N 540 30 540 50 {lab=ENI}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_0 lab=ENI}
N 540 -30 540 -50 {lab=VDD}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_1 lab=VDD}
N 500 0 480 0 {lab=ENB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=ENB}
N 540 0 560 0 {lab=VDD}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPE2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {second inverter for the true enable} 480 60 0 0 0.15 0.15 {}
N 800 -30 800 -50 {lab=ENI}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_0 lab=ENI}
N 800 30 800 50 {lab=VSS}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_1 lab=VSS}
N 760 0 740 0 {lab=ENB}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=ENB}
N 800 0 820 0 {lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {second inverter for the true enable} 740 60 0 0 0.15 0.15 {}
N 1060 30 1060 50 {lab=RA}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_0 lab=RA}
N 1060 -30 1060 -50 {lab=VDD}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_1 lab=VDD}
N 1020 0 1000 0 {lab=ENB}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=ENB}
N 1060 0 1080 0 {lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPR0 L=0.5 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {always in: with the follower it sets code 0, a 305 mV line drop at tt (235 to 398 mV)} 1000 60 0 0 0.15 0.15 {}
N 1320 30 1320 50 {lab=RB}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_0 lab=RB}
N 1320 -30 1320 -50 {lab=RA}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_1 lab=RA}
N 1280 0 1260 0 {lab=ENB}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=ENB}
N 1320 0 1340 0 {lab=VDD}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPR1 L=0.5 W=12.8 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {in while TRIMBL0 is high, a quarter of MPR3's resistance: adds 23 mV at tt (17 to 23)} 1260 60 0 0 0.15 0.15 {}
N 20 230 20 250 {lab=RC}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_0 lab=RC}
N 20 170 20 150 {lab=RB}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6_1 lab=RB}
N -20 200 -40 200 {lab=ENB}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6_2 lab=ENB}
N 20 200 40 200 {lab=VDD}
C {devices/lab_pin.sym} 40 200 0 0 {name=l6_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPR2 L=0.5 W=6.4 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {in while TRIMBL1 is high, half of MPR3's resistance: adds 50 mV at tt (36 to 50)} -40 260 0 0 0.15 0.15 {}
N 280 230 280 250 {lab=VR}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_0 lab=VR}
N 280 170 280 150 {lab=RC}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7_1 lab=RC}
N 240 200 220 200 {lab=ENB}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_2 lab=ENB}
N 280 200 300 200 {lab=VDD}
C {devices/lab_pin.sym} 300 200 0 0 {name=l7_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPR3 L=0.5 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {in while TRIMBL2 is high: adds 101 mV at tt (64 to 101)} 220 260 0 0 0.15 0.15 {}
N 540 230 540 250 {lab=RB}
C {devices/lab_pin.sym} 540 250 0 0 {name=l8_0 lab=RB}
N 540 170 540 150 {lab=RA}
C {devices/lab_pin.sym} 540 150 0 0 {name=l8_1 lab=RA}
N 500 200 480 200 {lab=TRIMBL0}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8_2 lab=TRIMBL0}
N 540 200 560 200 {lab=VDD}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPS1 L=0.15 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {shorts segment 1 while TRIMBL0 is low} 480 260 0 0 0.15 0.15 {}
N 800 230 800 250 {lab=RC}
C {devices/lab_pin.sym} 800 250 0 0 {name=l9_0 lab=RC}
N 800 170 800 150 {lab=RB}
C {devices/lab_pin.sym} 800 150 0 0 {name=l9_1 lab=RB}
N 760 200 740 200 {lab=TRIMBL1}
C {devices/lab_pin.sym} 740 200 0 0 {name=l9_2 lab=TRIMBL1}
N 800 200 820 200 {lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPS2 L=0.15 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {shorts segment 2 while TRIMBL1 is low} 740 260 0 0 0.15 0.15 {}
N 1060 230 1060 250 {lab=VR}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l10_0 lab=VR}
N 1060 170 1060 150 {lab=RC}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10_1 lab=RC}
N 1020 200 1000 200 {lab=TRIMBL2}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l10_2 lab=TRIMBL2}
N 1060 200 1080 200 {lab=VDD}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l10_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPS3 L=0.15 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {shorts segment 3 while TRIMBL2 is low} 1000 260 0 0 0.15 0.15 {}
N 1320 230 1320 250 {lab=VBL_BIAS}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l11_0 lab=VBL_BIAS}
N 1320 170 1320 150 {lab=VR}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l11_1 lab=VR}
N 1280 200 1260 200 {lab=VBL_BIAS}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l11_2 lab=VBL_BIAS}
N 1320 200 1340 200 {lab=VR}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l11_3 lab=VR}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPRP L=0.3 W=26 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {thirteen driver followers wide, so at the replica current density the line settles at VR} 1260 260 0 0 0.15 0.15 {}
N 20 370 20 350 {lab=VBL_BIAS}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12_0 lab=VBL_BIAS}
N 20 430 20 450 {lab=VSS}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_1 lab=VSS}
N -20 400 -40 400 {lab=ENI}
C {devices/lab_pin.sym} -40 400 0 0 {name=l12_2 lab=ENI}
N 20 400 40 400 {lab=VSS}
C {devices/lab_pin.sym} 40 400 0 0 {name=l12_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNRS L=3 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {long device sets the replica current near 80 uA, which settles the bias node in about 1 ns, and starts with the enable} -40 460 0 0 0.15 0.15 {}
N 280 370 280 350 {lab=VBL_BIAS}
C {devices/lab_pin.sym} 280 350 0 0 {name=l13_0 lab=VBL_BIAS}
N 280 430 280 450 {lab=RDX}
C {devices/lab_pin.sym} 280 450 0 0 {name=l13_1 lab=RDX}
N 240 400 220 400 {lab=VBL_BIAS}
C {devices/lab_pin.sym} 220 400 0 0 {name=l13_2 lab=VBL_BIAS}
N 280 400 300 400 {lab=VSS}
C {devices/lab_pin.sym} 300 400 0 0 {name=l13_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNRD L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {pulls the bias from VDD to near its level at once and turns itself off below the NMOS threshold} 220 460 0 0 0.15 0.15 {}
N 540 370 540 350 {lab=RDX}
C {devices/lab_pin.sym} 540 350 0 0 {name=l14_0 lab=RDX}
N 540 430 540 450 {lab=VSS}
C {devices/lab_pin.sym} 540 450 0 0 {name=l14_1 lab=VSS}
N 500 400 480 400 {lab=ENI}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14_2 lab=ENI}
N 540 400 560 400 {lab=VSS}
C {devices/lab_pin.sym} 560 400 0 0 {name=l14_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNRE L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {enables the start-up diode} 480 460 0 0 0.15 0.15 {}
N 800 430 800 450 {lab=VBL_BIAS}
C {devices/lab_pin.sym} 800 450 0 0 {name=l15_0 lab=VBL_BIAS}
N 800 370 800 350 {lab=VDD}
C {devices/lab_pin.sym} 800 350 0 0 {name=l15_1 lab=VDD}
N 760 400 740 400 {lab=ENI}
C {devices/lab_pin.sym} 740 400 0 0 {name=l15_2 lab=ENI}
N 800 400 820 400 {lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l15_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MPRX L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {holds the driver followers off while WRITE_EN is low} 740 460 0 0 0.15 0.15 {}
