v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 160 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -160 -180 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -160 180 0 1 {name=p4 lab=VSS}
N -160 -180 20 -180 {lab=VDD}
N 20 -180 20 -110 {lab=VDD}
N 20 -110 20 -80 {lab=VDD}
N -160 180 20 180 {lab=VSS}
N 20 180 20 110 {lab=VSS}
N 20 110 20 80 {lab=VSS}
N -160 0 -60 0 {lab=A}
N -60 -80 -20 -80 {lab=A}
N -60 -80 -60 0 {lab=A}
N -60 0 -60 80 {lab=A}
N -60 80 -20 80 {lab=A}
N 20 -50 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 0 160 0 {lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {minimum inverter,
PMOS twice the NMOS} 30 -52 0 0 0.15 0.15 {}
T {minimum inverter} 30 108 0 0 0.15 0.15 {}
