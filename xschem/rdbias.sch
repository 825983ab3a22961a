v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 190 0 0 {name=p1 lab=SBN}
C {devices/opin.sym} 520 0 0 0 {name=p2 lab=SBP}
C {devices/ipin.sym} -100 -120 0 0 {name=p3 lab=SENSE_EN}
C {devices/ipin.sym} -100 120 0 0 {name=p4 lab=BST}
C {devices/iopin.sym} -100 -240 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -100 240 0 1 {name=p6 lab=VSS}
N -100 -240 20 -240 {lab=VDDA}
N 20 -240 220 -240 {lab=VDDA}
N -100 240 20 240 {lab=VSS}
N 20 240 220 240 {lab=VSS}
N 220 240 380 240 {lab=VSS}
N 20 -150 20 -240 {lab=VDDA}
N 20 -90 20 0 {lab=SBP}
N 20 -120 20 -150 {lab=VDDA}
N 220 -150 220 -240 {lab=VDDA}
N 220 -90 220 -60 {lab=SBP}
N 220 -60 220 0 {lab=SBP}
N 220 -120 220 -150 {lab=VDDA}
N 20 150 20 240 {lab=VSS}
N 20 90 20 0 {lab=SBP}
N 20 120 20 150 {lab=VSS}
N 220 150 220 240 {lab=VSS}
N 220 90 220 0 {lab=SBP}
N 220 120 220 150 {lab=VSS}
N 380 150 380 240 {lab=VSS}
N 380 90 380 0 {lab=SBP}
N 380 120 380 150 {lab=VSS}
N 20 0 220 0 {lab=SBP}
N 220 0 380 0 {lab=SBP}
N 380 0 520 0 {lab=SBP}
N 180 -120 160 -120 {lab=SBP}
N 160 -120 160 -60 {lab=SBP}
N 160 -60 220 -60 {lab=SBP}
N -100 -120 -20 -120 {lab=SENSE_EN}
N -100 120 -20 120 {lab=BST}
N -100 190 160 190 {lab=SBN}
N 160 190 160 120 {lab=SBN}
N 160 120 180 120 {lab=SBN}
N 160 190 320 190 {lab=SBN}
N 320 190 320 120 {lab=SBN}
N 320 120 340 120 {lab=SBN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MRX L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MR L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=NRB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=NR1 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=NR2 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {The sensing devices of every line carry the sink current at half the current
density of MR, so each line settles about nVt ln 2 below VDDA plus what the
feed needs.} -100 -330 0 0 0.2 0.2 {}
T {parks SBP at VDDA
outside sensing} 30 -92 0 0 0.15 0.15 {}
T {replica of the line sensing
device at twice its current} 230 -92 0 0 0.15 0.15 {}
T {pulls SBP below its level at
the start, because 32 gates
hang on it and MR pulls up fast} 30 148 0 0 0.15 0.15 {}
T {replica sink, as a line's} 230 148 0 0 0.15 0.15 {}
T {second replica sink} 390 148 0 0 0.15 0.15 {}
