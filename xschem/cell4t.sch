v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from cell4t.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=WLRW}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=WLW}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
N 20 30 20 50 {lab=DN}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_0 lab=DN}
N 20 -30 20 -50 {lab=BLB}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_1 lab=BLB}
N -20 0 -40 0 {lab=DNB}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=DNB}
N 20 0 40 0 {lab=VDDA}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {minimum length for the lowest |Vtp| at ss, so DNB still follows a bit line 0.35 V low} -40 60 0 0 0.15 0.15 {}
N 280 -30 280 -50 {lab=DN}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_0 lab=DN}
N 280 30 280 50 {lab=WLRW}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_1 lab=WLRW}
N 240 0 220 0 {lab=DNB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=DNB}
N 280 0 300 0 {lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNA L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {L 0.5 sits in the reverse short-channel dip, 140 mV below L 0.15 at ss, which keeps the write ceiling up} 220 60 0 0 0.15 0.15 {}
N 540 30 540 50 {lab=DNB}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_0 lab=DNB}
N 540 -30 540 -50 {lab=BL}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_1 lab=BL}
N 500 0 480 0 {lab=DN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=DN}
N 540 0 560 0 {lab=VDDA}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {same as MPA, the cell is symmetric} 480 60 0 0 0.15 0.15 {}
N 800 -30 800 -50 {lab=DNB}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_0 lab=DNB}
N 800 30 800 50 {lab=WLW}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_1 lab=WLW}
N 760 0 740 0 {lab=DN}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=DN}
N 800 0 820 0 {lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNB L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {read current path, about 1.6 times the PMOS strength to pull the trip point down} 740 60 0 0 0.15 0.15 {}
