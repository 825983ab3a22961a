v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -60 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 200 0 0 {name=p2 lab=B}
C {devices/opin.sym} 640 -20 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -200 -280 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 280 0 1 {name=p5 lab=VSS}
N -200 -280 20 -280 {lab=VDD}
N 20 -280 280 -280 {lab=VDD}
N 280 -280 500 -280 {lab=VDD}
N -200 280 20 280 {lab=VSS}
N 20 280 500 280 {lab=VSS}
N 20 -280 20 -210 {lab=VDD}
N 20 -210 20 -180 {lab=VDD}
N 280 -280 280 -210 {lab=VDD}
N 280 -210 280 -180 {lab=VDD}
N 20 -150 20 -100 {lab=YB}
N 280 -150 280 -100 {lab=YB}
N 20 -100 280 -100 {lab=YB}
N 20 -100 20 -30 {lab=YB}
N 20 30 20 60 {lab=NS}
N 20 60 20 90 {lab=NS}
N 20 0 110 0 {lab=VSS}
N 20 120 20 150 {lab=VSS}
N 20 150 20 280 {lab=VSS}
N -200 -60 -60 -60 {lab=A}
N -60 -180 -20 -180 {lab=A}
N -60 -180 -60 -60 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -20 0 {lab=A}
N -200 200 -100 200 {lab=B}
N -100 200 180 200 {lab=B}
N -100 200 -100 120 {lab=B}
N -100 120 -20 120 {lab=B}
N 180 200 180 -180 {lab=B}
N 180 -180 240 -180 {lab=B}
N 280 -100 340 -100 {lab=YB}
N 340 -100 420 -100 {lab=YB}
N 420 -140 460 -140 {lab=YB}
N 420 -140 420 -100 {lab=YB}
N 420 -100 420 100 {lab=YB}
N 420 100 460 100 {lab=YB}
N 500 -280 500 -170 {lab=VDD}
N 500 -170 500 -140 {lab=VDD}
N 500 280 500 130 {lab=VSS}
N 500 130 500 100 {lab=VSS}
N 500 -110 500 -20 {lab=Y}
N 500 -20 500 70 {lab=Y}
N 500 -20 640 -20 {lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MPA L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 260 -180 0 0 {name=MPB L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNB L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 480 -140 0 0 {name=MPO L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=MNO L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 110 0 0 1 {name=l1 lab=VSS}
C {devices/lab_wire.sym} 340 -100 0 0 {name=lw_YB lab=YB}
C {devices/lab_wire.sym} 20 60 0 0 {name=lw_NS lab=NS}
T {NAND pull-up, sized for
the wide output stage} 30 -152 0 0 0.15 0.15 {}
T {NAND pull-up} 290 -152 0 0 0.15 0.15 {}
T {series pair} 30 28 0 0 0.15 0.15 {}
T {series pair} 30 148 0 0 0.15 0.15 {}
T {phase enable into 16 row
drivers, about 30 fF} 510 -112 0 0 0.15 0.15 {}
T {phase enable into
16 row drivers} 510 128 0 0 0.15 0.15 {}
