v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -120 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 420 -120 0 1 {name=p2 lab=BLB}
C {devices/opin.sym} -550 200 0 0 {name=p3 lab=DL}
C {devices/opin.sym} 550 200 0 0 {name=p4 lab=DR}
C {devices/ipin.sym} -950 -200 0 0 {name=p5 lab=XL}
C {devices/ipin.sym} 950 -200 0 1 {name=p6 lab=XR}
C {devices/ipin.sym} -950 -40 0 0 {name=p7 lab=SBP}
C {devices/ipin.sym} -950 140 0 0 {name=p8 lab=SBN}
C {devices/ipin.sym} -300 -40 0 0 {name=p9 lab=SENSE_EN}
C {devices/ipin.sym} -630 -200 0 0 {name=p10 lab=LOFF}
C {devices/ipin.sym} -300 140 0 0 {name=p11 lab=BST}
C {devices/iopin.sym} -950 -300 0 1 {name=p12 lab=VDDA}
C {devices/iopin.sym} -950 260 0 1 {name=p13 lab=VSS}
N -950 -300 -830 -300 {lab=VDDA}
N -830 -300 -530 -300 {lab=VDDA}
N -530 -300 -180 -300 {lab=VDDA}
N -180 -300 180 -300 {lab=VDDA}
N 180 -300 530 -300 {lab=VDDA}
N 530 -300 830 -300 {lab=VDDA}
N -950 260 -830 260 {lab=VSS}
N -830 260 -180 260 {lab=VSS}
N -180 260 180 260 {lab=VSS}
N 180 260 830 260 {lab=VSS}
N -830 -230 -830 -300 {lab=VDDA}
N -830 -200 -830 -230 {lab=VDDA}
N -530 -230 -530 -300 {lab=VDDA}
N -530 -200 -530 -230 {lab=VDDA}
N -180 -70 -180 -300 {lab=VDDA}
N -180 -40 -180 -70 {lab=VDDA}
N -830 170 -830 260 {lab=VSS}
N -830 140 -830 170 {lab=VSS}
N -180 170 -180 260 {lab=VSS}
N -180 140 -180 170 {lab=VSS}
N -830 -40 -740 -40 {lab=VDDA}
N -830 -170 -830 -120 {lab=BL}
N -830 -120 -830 -70 {lab=BL}
N -530 -170 -530 -120 {lab=BL}
N -830 -120 -530 -120 {lab=BL}
N -530 -120 -420 -120 {lab=BL}
N -830 -10 -830 60 {lab=DL}
N -830 60 -830 110 {lab=DL}
N -180 -10 -180 60 {lab=DL}
N -180 60 -180 110 {lab=DL}
N -830 60 -550 60 {lab=DL}
N -550 60 -180 60 {lab=DL}
N -550 60 -550 200 {lab=DL}
N -870 -200 -950 -200 {lab=XL}
N -570 -200 -630 -200 {lab=LOFF}
N -220 -40 -300 -40 {lab=SENSE_EN}
N -220 140 -300 140 {lab=BST}
N -870 -40 -950 -40 {lab=SBP}
N -870 140 -950 140 {lab=SBN}
N 830 -230 830 -300 {lab=VDDA}
N 830 -200 830 -230 {lab=VDDA}
N 530 -230 530 -300 {lab=VDDA}
N 530 -200 530 -230 {lab=VDDA}
N 180 -70 180 -300 {lab=VDDA}
N 180 -40 180 -70 {lab=VDDA}
N 830 170 830 260 {lab=VSS}
N 830 140 830 170 {lab=VSS}
N 180 170 180 260 {lab=VSS}
N 180 140 180 170 {lab=VSS}
N 830 -40 740 -40 {lab=VDDA}
N 830 -170 830 -120 {lab=BLB}
N 830 -120 830 -70 {lab=BLB}
N 530 -170 530 -120 {lab=BLB}
N 830 -120 530 -120 {lab=BLB}
N 530 -120 420 -120 {lab=BLB}
N 830 -10 830 60 {lab=DR}
N 830 60 830 110 {lab=DR}
N 180 -10 180 60 {lab=DR}
N 180 60 180 110 {lab=DR}
N 830 60 550 60 {lab=DR}
N 550 60 180 60 {lab=DR}
N 550 60 550 200 {lab=DR}
N 870 -200 950 -200 {lab=XR}
N 570 -200 630 -200 {lab=LOFF}
N 220 -40 300 -40 {lab=SENSE_EN}
N 220 140 300 140 {lab=BST}
N 870 -40 950 -40 {lab=SBP}
N 870 140 950 140 {lab=SBN}
C {sky130_fd_pr/pfet_01v8.sym} -850 -200 0 0 {name=MPL L=0.15 W=0.94 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -850 -40 0 0 {name=MAL L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -850 140 0 0 {name=NAL L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -550 -200 0 0 {name=MHL L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -200 -40 0 0 {name=MXL L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=NBL L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 -40 0 1 {name=l1 lab=VDDA}
T {sensing device, its source is the line.
Wide, so it runs near weak inversion
and the line sits near VDDA} -820 -12 0 0 0.15 0.15 {}
T {standing sink, an eighth of a cell
NMOS at V_WL. L 2 halves the standing
current of L 1 and the power it costs} -820 168 0 0 0.15 0.15 {}
T {feed, in triode about 60 mV below
VDDA. Carries the cell current
and the sink current} -820 -172 0 0 0.15 0.15 {}
T {parks XL at VDDA outside sensing,
so the feed and its copies are off} -170 -12 0 0 0.15 0.15 {}
T {pulls XL down at the start of
sensing, because the sink alone
slews the node for several ns} -170 168 0 0 0.15 0.15 {}
T {standby holder at VDDA. Absorbs the
word-line and REF rise kicks, off from
about 1 ns into sensing and in writes} -520 -172 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -200 0 1 {name=MPR L=0.15 W=0.94 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 850 -40 0 1 {name=MAR L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 850 140 0 1 {name=NAR L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 550 -200 0 1 {name=MHR L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 1 {name=MXR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 1 {name=NBR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 630 -200 0 1 {name=l3 lab=LOFF}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l4 lab=SENSE_EN}
C {devices/lab_pin.sym} 300 140 0 1 {name=l5 lab=BST}
C {devices/lab_pin.sym} 950 -40 0 1 {name=l6 lab=SBP}
C {devices/lab_pin.sym} 950 140 0 1 {name=l7 lab=SBN}
T {same as MAL} 820 -12 0 1 0.15 0.15 {}
T {same as NAL} 820 168 0 1 0.15 0.15 {}
T {same as MPL} 820 -172 0 1 0.15 0.15 {}
T {same as MXL} 170 -12 0 1 0.15 0.15 {}
T {same as NBL} 170 168 0 1 0.15 0.15 {}
T {same as MHL} 520 -172 0 1 0.15 0.15 {}
T {BL HELD BY A FLIPPED FOLLOWER} -950 -470 0 0 0.35 0.35 {layer=4}
T {The sensing drain DL and the feed gate XL are separate pins, joined in the slice,
so the loop bench can open the loop between them.} -950 -420 0 0 0.2 0.2 {}
T {BLB, THE SAME} 200 -470 0 0 0.35 0.35 {layer=4}
