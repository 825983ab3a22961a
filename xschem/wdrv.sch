v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from wdrv.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=DIN}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=WRITE_EN}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=VBL_BIAS}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=BL}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=BLB}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=VSS}
N 20 30 20 50 {lab=DB}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_0 lab=DB}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_1 lab=VDD}
N -20 0 -40 0 {lab=DIN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=DIN}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPDI L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {data inverter, minimum} -40 60 0 0 0.15 0.15 {}
N 280 -30 280 -50 {lab=DB}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_0 lab=DB}
N 280 30 280 50 {lab=VSS}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_1 lab=VSS}
N 240 0 220 0 {lab=DIN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=DIN}
N 280 0 300 0 {lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNDI L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {data inverter, minimum} 220 60 0 0 0.15 0.15 {}
N 540 30 540 50 {lab=LOWA}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_0 lab=LOWA}
N 540 -30 540 -50 {lab=VDD}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_1 lab=VDD}
N 500 0 480 0 {lab=WRITE_EN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=WRITE_EN}
N 540 0 560 0 {lab=VDD}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND for lowering BL} 480 60 0 0 0.15 0.15 {}
N 800 30 800 50 {lab=LOWA}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_0 lab=LOWA}
N 800 -30 800 -50 {lab=VDD}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_1 lab=VDD}
N 760 0 740 0 {lab=DIN}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=DIN}
N 800 0 820 0 {lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND for lowering BL} 740 60 0 0 0.15 0.15 {}
N 1060 -30 1060 -50 {lab=LOWA}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_0 lab=LOWA}
N 1060 30 1060 50 {lab=NA}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_1 lab=NA}
N 1020 0 1000 0 {lab=WRITE_EN}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=WRITE_EN}
N 1060 0 1080 0 {lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NAND series pair} 1000 60 0 0 0.15 0.15 {}
N 1320 -30 1320 -50 {lab=NA}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_0 lab=NA}
N 1320 30 1320 50 {lab=VSS}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_1 lab=VSS}
N 1280 0 1260 0 {lab=DIN}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=DIN}
N 1320 0 1340 0 {lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NAND series pair} 1260 60 0 0 0.15 0.15 {}
N 20 230 20 250 {lab=LOWB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_0 lab=LOWB}
N 20 170 20 150 {lab=VDD}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6_1 lab=VDD}
N -20 200 -40 200 {lab=WRITE_EN}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6_2 lab=WRITE_EN}
N 20 200 40 200 {lab=VDD}
C {devices/lab_pin.sym} 40 200 0 0 {name=l6_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND for lowering BLB} -40 260 0 0 0.15 0.15 {}
N 280 230 280 250 {lab=LOWB}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_0 lab=LOWB}
N 280 170 280 150 {lab=VDD}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7_1 lab=VDD}
N 240 200 220 200 {lab=DB}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_2 lab=DB}
N 280 200 300 200 {lab=VDD}
C {devices/lab_pin.sym} 300 200 0 0 {name=l7_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND for lowering BLB} 220 260 0 0 0.15 0.15 {}
N 540 170 540 150 {lab=LOWB}
C {devices/lab_pin.sym} 540 150 0 0 {name=l8_0 lab=LOWB}
N 540 230 540 250 {lab=NB}
C {devices/lab_pin.sym} 540 250 0 0 {name=l8_1 lab=NB}
N 500 200 480 200 {lab=WRITE_EN}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8_2 lab=WRITE_EN}
N 540 200 560 200 {lab=VSS}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NAND series pair} 480 260 0 0 0.15 0.15 {}
N 800 170 800 150 {lab=NB}
C {devices/lab_pin.sym} 800 150 0 0 {name=l9_0 lab=NB}
N 800 230 800 250 {lab=VSS}
C {devices/lab_pin.sym} 800 250 0 0 {name=l9_1 lab=VSS}
N 760 200 740 200 {lab=DB}
C {devices/lab_pin.sym} 740 200 0 0 {name=l9_2 lab=DB}
N 800 200 820 200 {lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNB2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NAND series pair} 740 260 0 0 0.15 0.15 {}
N 1060 230 1060 250 {lab=F}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l10_0 lab=F}
N 1060 170 1060 150 {lab=BL}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10_1 lab=BL}
N 1020 200 1000 200 {lab=LOWA}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l10_2 lab=LOWA}
N 1060 200 1080 200 {lab=VDDA}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l10_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPSA L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {connects BL to the follower, well below the follower resistance} 1000 260 0 0 0.15 0.15 {}
N 1320 230 1320 250 {lab=F}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l11_0 lab=F}
N 1320 170 1320 150 {lab=BLB}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l11_1 lab=BLB}
N 1280 200 1260 200 {lab=LOWB}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l11_2 lab=LOWB}
N 1320 200 1340 200 {lab=VDDA}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l11_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPSB L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {connects BLB to the follower} 1260 260 0 0 0.15 0.15 {}
N 20 430 20 450 {lab=BL}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_0 lab=BL}
N 20 370 20 350 {lab=VDDA}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12_1 lab=VDDA}
N -20 400 -40 400 {lab=LOWB}
C {devices/lab_pin.sym} -40 400 0 0 {name=l12_2 lab=LOWB}
N 20 400 40 400 {lab=VDDA}
C {devices/lab_pin.sym} 40 400 0 0 {name=l12_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPTA L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {holds BL at VDDA while BLB is lowered} -40 460 0 0 0.15 0.15 {}
N 280 430 280 450 {lab=BLB}
C {devices/lab_pin.sym} 280 450 0 0 {name=l13_0 lab=BLB}
N 280 370 280 350 {lab=VDDA}
C {devices/lab_pin.sym} 280 350 0 0 {name=l13_1 lab=VDDA}
N 240 400 220 400 {lab=LOWA}
C {devices/lab_pin.sym} 220 400 0 0 {name=l13_2 lab=LOWA}
N 280 400 300 400 {lab=VDDA}
C {devices/lab_pin.sym} 300 400 0 0 {name=l13_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MPTB L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {holds BLB at VDDA while BL is lowered} 220 460 0 0 0.15 0.15 {}
N 540 430 540 450 {lab=VSS}
C {devices/lab_pin.sym} 540 450 0 0 {name=l14_0 lab=VSS}
N 540 370 540 350 {lab=F}
C {devices/lab_pin.sym} 540 350 0 0 {name=l14_1 lab=F}
N 500 400 480 400 {lab=VBL_BIAS}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14_2 lab=VBL_BIAS}
N 540 400 560 400 {lab=F}
C {devices/lab_pin.sym} 560 400 0 0 {name=l14_3 lab=F}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MPF L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {follower in its own well, one thirteenth of the vblgen replica; no body effect, so it stays strong near V_BL} 480 460 0 0 0.15 0.15 {}
N 800 430 800 450 {lab=F}
C {devices/lab_pin.sym} 800 450 0 0 {name=l15_0 lab=F}
N 800 370 800 350 {lab=VDDA}
C {devices/lab_pin.sym} 800 350 0 0 {name=l15_1 lab=VDDA}
N 760 400 740 400 {lab=VBL_BIAS}
C {devices/lab_pin.sym} 740 400 0 0 {name=l15_2 lab=VBL_BIAS}
N 800 400 820 400 {lab=VDDA}
C {devices/lab_pin.sym} 820 400 0 0 {name=l15_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MPH L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {hold source of about 6 uA, the replica current density in the follower} 740 460 0 0 0.15 0.15 {}
