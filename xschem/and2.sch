v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from and2.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=B}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VSS}
N 20 30 20 50 {lab=NY}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_0 lab=NY}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_1 lab=VDD}
N -20 0 -40 0 {lab=A}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=A}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND pull-up, minimum device} -40 60 0 0 0.15 0.15 {}
N 280 30 280 50 {lab=NY}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_0 lab=NY}
N 280 -30 280 -50 {lab=VDD}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_1 lab=VDD}
N 240 0 220 0 {lab=B}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=B}
N 280 0 300 0 {lab=VDD}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND pull-up, minimum device} 220 60 0 0 0.15 0.15 {}
N 540 -30 540 -50 {lab=NY}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_0 lab=NY}
N 540 30 540 50 {lab=NX}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_1 lab=NX}
N 500 0 480 0 {lab=A}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=A}
N 540 0 560 0 {lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {series pair at twice the width to match the pull-up} 480 60 0 0 0.15 0.15 {}
N 800 -30 800 -50 {lab=NX}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_0 lab=NX}
N 800 30 800 50 {lab=VSS}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_1 lab=VSS}
N 760 0 740 0 {lab=B}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=B}
N 800 0 820 0 {lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {series pair at twice the width to match the pull-up} 740 60 0 0 0.15 0.15 {}
N 1060 30 1060 50 {lab=Y}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_0 lab=Y}
N 1060 -30 1060 -50 {lab=VDD}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_1 lab=VDD}
N 1020 0 1000 0 {lab=NY}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=NY}
N 1060 0 1080 0 {lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPO L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {output inverter, drives 16 write drivers and their wire} 1000 60 0 0 0.15 0.15 {}
N 1320 -30 1320 -50 {lab=Y}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_0 lab=Y}
N 1320 30 1320 50 {lab=VSS}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_1 lab=VSS}
N 1280 0 1260 0 {lab=NY}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=NY}
N 1320 0 1340 0 {lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNO L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {output inverter pull-down} 1260 60 0 0 0.15 0.15 {}
