v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1240 420 0 1 {name=p1 lab=VM}
C {devices/iopin.sym} 1240 160 0 1 {name=p7 lab=VP}
C {devices/ipin.sym} 1240 40 0 0 {name=p8 lab=PB}
C {devices/ipin.sym} 1240 520 0 0 {name=p2 lab=TRIMB0}
C {devices/ipin.sym} 1240 720 0 0 {name=p3 lab=TRIMB1}
C {devices/ipin.sym} 1240 920 0 0 {name=p4 lab=TRIMB2}
C {devices/iopin.sym} 1240 200 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 1240 1020 0 1 {name=p6 lab=VSS}
N 1240 420 1400 420 {lab=VM}
N 1400 420 1560 420 {lab=VM}
N 1560 420 1720 420 {lab=VM}
N 1240 1020 1400 1020 {lab=VSS}
C {devices/lab_wire.sym} 1560 420 0 0 {name=lw_VM_1560_420 lab=VM}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l1 lab=VDD}
N 1240 200 1300 200 {lab=VDD}
N 1400 490 1400 420 {lab=VM}
N 1400 550 1400 620 {lab=R1}
N 1720 490 1720 420 {lab=VM}
N 1720 550 1720 620 {lab=R1}
N 1400 620 1560 620 {lab=R1}
N 1560 620 1720 620 {lab=R1}
N 1400 520 1490 520 {lab=VSS}
N 1720 520 1810 520 {lab=VSS}
N 1680 520 1640 520 {lab=VDD}
N 1400 690 1400 620 {lab=R1}
N 1400 750 1400 820 {lab=R2}
N 1720 690 1720 620 {lab=R1}
N 1720 750 1720 820 {lab=R2}
N 1400 820 1560 820 {lab=R2}
N 1560 820 1720 820 {lab=R2}
N 1400 720 1490 720 {lab=VSS}
N 1720 720 1810 720 {lab=VSS}
N 1680 720 1640 720 {lab=VDD}
N 1400 890 1400 820 {lab=R2}
N 1400 950 1400 1020 {lab=VSS}
N 1720 890 1720 820 {lab=R2}
N 1720 950 1720 1020 {lab=VSS}
N 1400 920 1400 950 {lab=VSS}
N 1720 920 1810 920 {lab=VSS}
N 1680 920 1640 920 {lab=VDD}
N 1400 1020 1720 1020 {lab=VSS}
N 1240 520 1360 520 {lab=TRIMB0}
N 1240 720 1360 720 {lab=TRIMB1}
N 1240 920 1360 920 {lab=TRIMB2}
C {sky130_fd_pr/nfet_01v8.sym} 1380 520 0 0 {name=MNT0 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 520 2 1 {name=MNR0 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 1560 620 0 0 {name=lw_R1_1560_620 lab=R1}
C {devices/lab_pin.sym} 1490 520 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1810 520 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l10 lab=VDD}
T {bypass of segment 0, wide
against the segment
resistance} 1410 548 0 0 0.15 0.15 {}
T {trim segment of one step,
shorted while bit 0 is low} 1730 548 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 720 0 0 {name=MNT1 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 720 2 1 {name=MNR1 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 1560 820 0 0 {name=lw_R2_1560_820 lab=R2}
C {devices/lab_pin.sym} 1490 720 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1810 720 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1640 720 0 0 {name=l13 lab=VDD}
T {bypass of segment 1} 1410 748 0 0 0.15 0.15 {}
T {trim segment of two steps} 1730 748 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 920 0 0 {name=MNT2 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 920 2 1 {name=MNR2 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1810 920 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1640 920 0 0 {name=l15 lab=VDD}
T {bypass of segment 2} 1410 948 0 0 0.15 0.15 {}
T {trim segment of four steps} 1730 948 0 0 0.15 0.15 {}
N 1240 40 1340 40 {lab=PB}
N 1340 40 1340 100 {lab=PB}
N 1340 100 1380 100 {lab=PB}
N 1240 160 1420 160 {lab=VP}
N 1420 130 1420 160 {lab=VP}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MPCS L=0.5 W=15.54 nf=1 ad=4.5066 as=4.5066 pd=31.66 ps=31.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 1420 70 1420 20 {lab=VDD}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l22 lab=VDD}
N 1420 100 1460 100 {lab=VDD}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l23 lab=VDD}
T {rail source: copies the bias's diode (wlbias M3),
34 to 37 uA at every corner, into the rail VP of the
phase's 16 drivers, whose selected MPDIV passes it
to its line; L = 0.5 keeps it saturated with 0.4 V
across it at ss} 1480 30 0 0 0.15 0.15 {}
T {TRIMMED LADDER} 1240 240 0 0 0.35 0.35 {layer=4}
T {One ladder serves all 16 drivers of a phase, because only one line
of a phase is up at a time. The trim bits come in inverted from the
row decoder's shared decoder. The segment gates sit on VDD, so no
middle node floats while the boost runs. The divider current comes
from MPCS, set by the bias (wlbias), so V_WL no longer follows VDD.} 1240 290 0 0 0.2 0.2 {}
