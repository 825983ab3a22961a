v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -220 0 0 {name=p1 lab=XL}
C {devices/ipin.sym} 740 -220 0 1 {name=p2 lab=XR}
C {devices/opin.sym} 300 0 0 0 {name=p3 lab=CSO}
C {devices/opin.sym} 500 0 0 1 {name=p4 lab=CSOB}
C {devices/ipin.sym} 1150 -170 0 0 {name=p5 lab=PRE}
C {devices/ipin.sym} 1150 20 0 0 {name=p6 lab=PREB}
C {devices/iopin.sym} 1150 -220 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -120 -260 0 1 {name=p8 lab=VDDA}
C {devices/iopin.sym} -120 260 0 1 {name=p9 lab=VSS}
N -120 -260 -20 -260 {lab=VDDA}
N -20 -260 220 -260 {lab=VDDA}
N 220 -260 580 -260 {lab=VDDA}
N 580 -260 820 -260 {lab=VDDA}
N -120 260 -20 260 {lab=VSS}
N -20 260 220 260 {lab=VSS}
N 220 260 580 260 {lab=VSS}
N 580 260 820 260 {lab=VSS}
N 220 -190 220 -260 {lab=VDDA}
N 220 -160 220 -190 {lab=VDDA}
N -20 -190 -20 -260 {lab=VDDA}
N -20 -160 -20 -190 {lab=VDDA}
N 580 -190 580 -260 {lab=VDDA}
N 580 -160 580 -190 {lab=VDDA}
N 820 -190 820 -260 {lab=VDDA}
N 820 -160 820 -190 {lab=VDDA}
N 20 -160 100 -160 {lab=XL}
N 100 -160 180 -160 {lab=XL}
N 60 -220 100 -220 {lab=XL}
N 100 -220 100 -160 {lab=XL}
N 620 -160 700 -160 {lab=XR}
N 700 -160 780 -160 {lab=XR}
N 740 -220 700 -220 {lab=XR}
N 700 -220 700 -160 {lab=XR}
N -20 190 -20 260 {lab=VSS}
N -20 160 -20 190 {lab=VSS}
N 220 190 220 260 {lab=VSS}
N 220 160 220 190 {lab=VSS}
N 580 190 580 260 {lab=VSS}
N 580 160 580 190 {lab=VSS}
N 820 190 820 260 {lab=VSS}
N 820 160 820 190 {lab=VSS}
N -20 -130 -20 80 {lab=NDL}
N -20 80 -20 130 {lab=NDL}
N 220 -130 220 0 {lab=CSO}
N 220 0 220 130 {lab=CSO}
N 580 -130 580 0 {lab=CSOB}
N 580 0 580 130 {lab=CSOB}
N 820 -130 820 100 {lab=NDR}
N 820 100 820 130 {lab=NDR}
N 220 0 300 0 {lab=CSO}
N 580 0 500 0 {lab=CSOB}
N 20 160 40 160 {lab=NDL}
N 40 160 40 80 {lab=NDL}
N -20 80 40 80 {lab=NDL}
N 40 80 120 80 {lab=NDL}
N 120 80 500 80 {lab=NDL}
N 500 80 500 160 {lab=NDL}
N 500 160 540 160 {lab=NDL}
N 780 160 760 160 {lab=NDR}
N 760 160 760 100 {lab=NDR}
N 820 100 760 100 {lab=NDR}
N 760 100 700 100 {lab=NDR}
N 700 100 300 100 {lab=NDR}
N 300 100 300 160 {lab=NDR}
N 300 160 260 160 {lab=NDR}
N 1150 -220 1330 -220 {lab=VDD}
N 1330 -220 1570 -220 {lab=VDD}
N 1330 -150 1330 -220 {lab=VDD}
N 1570 -150 1570 -220 {lab=VDD}
N 1330 -120 1240 -120 {lab=VSS}
N 1570 -120 1660 -120 {lab=VSS}
N 1490 20 1580 20 {lab=VDD}
N 1370 -120 1450 -120 {lab=PRE}
N 1450 -120 1530 -120 {lab=PRE}
N 1150 -170 1450 -170 {lab=PRE}
N 1450 -170 1450 -120 {lab=PRE}
N 1150 20 1450 20 {lab=PREB}
N 1330 -90 1330 80 {lab=CSO}
N 1330 80 1490 80 {lab=CSO}
N 1490 80 1730 80 {lab=CSO}
N 1490 50 1490 80 {lab=CSO}
N 1570 -90 1570 -40 {lab=CSOB}
N 1490 -10 1490 -40 {lab=CSOB}
N 1490 -40 1570 -40 {lab=CSOB}
N 1570 -40 1730 -40 {lab=CSOB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 1 {name=MC2 L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MC1 L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 1 {name=MC3 L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MC4 L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {BL feed copy into CSO. Saturated
while the feed is in triode, so the
copy grows faster than the feed current} 230 -132 0 0 0.15 0.15 {}
T {second BL copy, into the mirror
that takes it out of CSOB} -30 -132 0 1 0.15 0.15 {}
T {BLB feed copy into CSOB} 570 -132 0 1 0.15 0.15 {}
T {second BLB copy, into the mirror
that takes it out of CSO} 830 -132 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 1 {name=ND1 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 1 {name=NS2 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=NS1 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=ND2 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {mirror input of the BL
copy, long for matching} -30 188 0 1 0.15 0.15 {}
T {takes the BL copy
out of CSOB} 590 188 0 0 0.15 0.15 {}
T {mirror input of
the BLB copy} 830 188 0 0 0.15 0.15 {}
T {takes the BLB copy
out of CSO} 210 188 0 1 0.15 0.15 {}
C {devices/lab_wire.sym} 120 80 0 0 {name=lw_ndl lab=NDL}
C {devices/lab_wire.sym} 700 100 0 0 {name=lw_ndr lab=NDR}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -120 0 1 {name=MN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -120 0 0 {name=MN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1470 20 0 0 {name=MEQ L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -120 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 1660 -120 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 1580 20 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 1730 80 0 1 {name=l4 lab=CSO}
C {devices/lab_pin.sym} 1730 -40 0 1 {name=l5 lab=CSOB}
T {precharge follower, released
from a delayed sense_en} 1320 -92 0 1 0.15 0.15 {}
T {same as MN1} 1580 -92 0 0 0.15 0.15 {}
T {equaliser, on with
the precharge} 1500 48 0 0 0.15 0.15 {}
T {COPIES OF THE FEED CURRENTS} -120 -340 0 0 0.35 0.35 {layer=4}
T {CROSS MIRRORS} -120 300 0 0 0.35 0.35 {layer=4}
T {Each node gets its own line's copy and loses the other line's, so only
the difference is integrated and the standing sink current cancels.} -120 340 0 0 0.2 0.2 {}
T {PRECHARGE AND EQUALISER} 1050 -370 0 0 0.35 0.35 {layer=4}
T {NMOS followers precharge both nodes to about VDD - Vtn, where the copies
and the sinks are both saturated, so the standing current cancels from
the start and the common mode holds.} 1050 -330 0 0 0.2 0.2 {}
