v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from vddet.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=REF_PRESET}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=REFSET}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=READY}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_0 lab=VDD}
N 20 30 20 50 {lab=S1}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_1 lab=S1}
N -20 0 -40 0 {lab=VDD}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=VDD}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {diode, wide so S1 sits one threshold below VDD with little overdrive} -40 60 0 0 0.15 0.15 {}
N 280 -30 280 -50 {lab=S1}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_0 lab=S1}
N 280 30 280 50 {lab=SA}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_1 lab=SA}
N 240 0 220 0 {lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=VDD}
N 280 0 300 0 {lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MS1 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink, ten in series keep the divider near 1 uA at ff} 220 60 0 0 0.15 0.15 {}
N 540 -30 540 -50 {lab=SA}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_0 lab=SA}
N 540 30 540 50 {lab=SB}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_1 lab=SB}
N 500 0 480 0 {lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=VDD}
N 540 0 560 0 {lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MS2 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink} 480 60 0 0 0.15 0.15 {}
N 800 -30 800 -50 {lab=SB}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_0 lab=SB}
N 800 30 800 50 {lab=SC}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_1 lab=SC}
N 760 0 740 0 {lab=VDD}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=VDD}
N 800 0 820 0 {lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MS3 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink} 740 60 0 0 0.15 0.15 {}
N 1060 -30 1060 -50 {lab=SC}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_0 lab=SC}
N 1060 30 1060 50 {lab=SD}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_1 lab=SD}
N 1020 0 1000 0 {lab=VDD}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=VDD}
N 1060 0 1080 0 {lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MS4 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink} 1000 60 0 0 0.15 0.15 {}
N 1320 -30 1320 -50 {lab=SD}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_0 lab=SD}
N 1320 30 1320 50 {lab=SE}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_1 lab=SE}
N 1280 0 1260 0 {lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=VDD}
N 1320 0 1340 0 {lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MS5 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink} 1260 60 0 0 0.15 0.15 {}
N 20 170 20 150 {lab=SE}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6_0 lab=SE}
N 20 230 20 250 {lab=SF}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_1 lab=SF}
N -20 200 -40 200 {lab=VDD}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6_2 lab=VDD}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 0 {name=l6_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS6 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink} -40 260 0 0 0.15 0.15 {}
N 280 170 280 150 {lab=SF}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7_0 lab=SF}
N 280 230 280 250 {lab=SG}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_1 lab=SG}
N 240 200 220 200 {lab=VDD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_2 lab=VDD}
N 280 200 300 200 {lab=VSS}
C {devices/lab_pin.sym} 300 200 0 0 {name=l7_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MS7 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink} 220 260 0 0 0.15 0.15 {}
N 540 170 540 150 {lab=SG}
C {devices/lab_pin.sym} 540 150 0 0 {name=l8_0 lab=SG}
N 540 230 540 250 {lab=SH}
C {devices/lab_pin.sym} 540 250 0 0 {name=l8_1 lab=SH}
N 500 200 480 200 {lab=VDD}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8_2 lab=VDD}
N 540 200 560 200 {lab=VSS}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MS8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink} 480 260 0 0 0.15 0.15 {}
N 800 170 800 150 {lab=SH}
C {devices/lab_pin.sym} 800 150 0 0 {name=l9_0 lab=SH}
N 800 230 800 250 {lab=SI}
C {devices/lab_pin.sym} 800 250 0 0 {name=l9_1 lab=SI}
N 760 200 740 200 {lab=VDD}
C {devices/lab_pin.sym} 740 200 0 0 {name=l9_2 lab=VDD}
N 800 200 820 200 {lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MS9 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink} 740 260 0 0 0.15 0.15 {}
N 1060 170 1060 150 {lab=SI}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10_0 lab=SI}
N 1060 230 1060 250 {lab=VSS}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l10_1 lab=VSS}
N 1020 200 1000 200 {lab=VDD}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l10_2 lab=VDD}
N 1060 200 1080 200 {lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l10_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MS10 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink, L 8 is the longest that passes the ss model check at W 0.42} 1000 260 0 0 0.15 0.15 {}
N 1320 170 1320 150 {lab=X}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l11_0 lab=X}
N 1320 230 1320 250 {lab=VSS}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l11_1 lab=VSS}
N 1280 200 1260 200 {lab=S1}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l11_2 lab=S1}
N 1320 200 1340 200 {lab=VSS}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l11_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN1 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sensing device, X falls once S1 passes its threshold, W/L 3 puts the release at 1.06 to 1.43 V over the corners} 1260 260 0 0 0.15 0.15 {}
N 20 430 20 450 {lab=XL}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_0 lab=XL}
N 20 370 20 350 {lab=VDD}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12_1 lab=VDD}
N -20 400 -40 400 {lab=VSS}
C {devices/lab_pin.sym} -40 400 0 0 {name=l12_2 lab=VSS}
N 20 400 40 400 {lab=VDD}
C {devices/lab_pin.sym} 40 400 0 0 {name=l12_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPL L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {strong load, holds X high against MN1 until ready} -40 460 0 0 0.15 0.15 {}
N 280 430 280 450 {lab=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l13_0 lab=X}
N 280 370 280 350 {lab=XL}
C {devices/lab_pin.sym} 280 350 0 0 {name=l13_1 lab=XL}
N 240 400 220 400 {lab=READY}
C {devices/lab_pin.sym} 220 400 0 0 {name=l13_2 lab=READY}
N 280 400 300 400 {lab=VDD}
C {devices/lab_pin.sym} 300 400 0 0 {name=l13_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MPS L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {cuts the strong load once ready, which sets the hysteresis} 220 460 0 0 0.15 0.15 {}
N 540 430 540 450 {lab=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l14_0 lab=X}
N 540 370 540 350 {lab=XW}
C {devices/lab_pin.sym} 540 350 0 0 {name=l14_1 lab=XW}
N 500 400 480 400 {lab=VSS}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14_2 lab=VSS}
N 540 400 560 400 {lab=VDD}
C {devices/lab_pin.sym} 560 400 0 0 {name=l14_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MPW L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {weak load, lets X rise again as VDD falls} 480 460 0 0 0.15 0.15 {}
N 800 430 800 450 {lab=XW}
C {devices/lab_pin.sym} 800 450 0 0 {name=l15_0 lab=XW}
N 800 370 800 350 {lab=VDD}
C {devices/lab_pin.sym} 800 350 0 0 {name=l15_1 lab=VDD}
N 760 400 740 400 {lab=VSS}
C {devices/lab_pin.sym} 740 400 0 0 {name=l15_2 lab=VSS}
N 800 400 820 400 {lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l15_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MPV L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {weak load, second of the pair, under 1 uA at ff} 740 460 0 0 0.15 0.15 {}
N 1060 430 1060 450 {lab=READY}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l16_0 lab=READY}
N 1060 370 1060 350 {lab=VDD}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l16_1 lab=VDD}
N 1020 400 1000 400 {lab=X}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l16_2 lab=X}
N 1060 400 1080 400 {lab=VDD}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l16_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MP2 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {long for a |Vt| above every NMOS threshold at low VDD, its gate area couples X to VDD during the ramp} 1000 460 0 0 0.15 0.15 {}
N 1320 370 1320 350 {lab=READY}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l17_0 lab=READY}
N 1320 430 1320 450 {lab=VSS}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l17_1 lab=VSS}
N 1280 400 1260 400 {lab=X}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l17_2 lab=X}
N 1320 400 1340 400 {lab=VSS}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l17_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MN2 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {wide so ready couples to VSS during the ramp} 1260 460 0 0 0.15 0.15 {}
N 20 570 20 550 {lab=READY}
C {devices/lab_pin.sym} 20 550 0 0 {name=l18_0 lab=READY}
N 20 630 20 650 {lab=RA}
C {devices/lab_pin.sym} 20 650 0 0 {name=l18_1 lab=RA}
N -20 600 -40 600 {lab=VDD}
C {devices/lab_pin.sym} -40 600 0 0 {name=l18_2 lab=VDD}
N 20 600 40 600 {lab=VSS}
C {devices/lab_pin.sym} 40 600 0 0 {name=l18_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MR1 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {hold-down, gate at VDD so ready stays low while the PMOS devices are below threshold} -40 660 0 0 0.15 0.15 {}
N 280 570 280 550 {lab=RA}
C {devices/lab_pin.sym} 280 550 0 0 {name=l19_0 lab=RA}
N 280 630 280 650 {lab=RB}
C {devices/lab_pin.sym} 280 650 0 0 {name=l19_1 lab=RB}
N 240 600 220 600 {lab=VDD}
C {devices/lab_pin.sym} 220 600 0 0 {name=l19_2 lab=VDD}
N 280 600 300 600 {lab=VSS}
C {devices/lab_pin.sym} 300 600 0 0 {name=l19_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MR2 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {hold-down} 220 660 0 0 0.15 0.15 {}
N 540 570 540 550 {lab=RB}
C {devices/lab_pin.sym} 540 550 0 0 {name=l20_0 lab=RB}
N 540 630 540 650 {lab=RC}
C {devices/lab_pin.sym} 540 650 0 0 {name=l20_1 lab=RC}
N 500 600 480 600 {lab=VDD}
C {devices/lab_pin.sym} 480 600 0 0 {name=l20_2 lab=VDD}
N 540 600 560 600 {lab=VSS}
C {devices/lab_pin.sym} 560 600 0 0 {name=l20_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MR3 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {hold-down} 480 660 0 0 0.15 0.15 {}
N 800 570 800 550 {lab=RC}
C {devices/lab_pin.sym} 800 550 0 0 {name=l21_0 lab=RC}
N 800 630 800 650 {lab=RD}
C {devices/lab_pin.sym} 800 650 0 0 {name=l21_1 lab=RD}
N 760 600 740 600 {lab=VDD}
C {devices/lab_pin.sym} 740 600 0 0 {name=l21_2 lab=VDD}
N 800 600 820 600 {lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l21_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MR4 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {hold-down} 740 660 0 0 0.15 0.15 {}
N 1060 570 1060 550 {lab=RD}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l22_0 lab=RD}
N 1060 630 1060 650 {lab=RE}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l22_1 lab=RE}
N 1020 600 1000 600 {lab=VDD}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l22_2 lab=VDD}
N 1060 600 1080 600 {lab=VSS}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l22_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MR5 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {hold-down} 1000 660 0 0 0.15 0.15 {}
N 1320 570 1320 550 {lab=RE}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l23_0 lab=RE}
N 1320 630 1320 650 {lab=VSS}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l23_1 lab=VSS}
N 1280 600 1260 600 {lab=VDD}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l23_2 lab=VDD}
N 1320 600 1340 600 {lab=VSS}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l23_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MR6 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {hold-down, six in series draw about 2 uA once ready at ff} 1260 660 0 0 0.15 0.15 {}
N 20 830 20 850 {lab=READY_N}
C {devices/lab_pin.sym} 20 850 0 0 {name=l24_0 lab=READY_N}
N 20 770 20 750 {lab=VDD}
C {devices/lab_pin.sym} 20 750 0 0 {name=l24_1 lab=VDD}
N -20 800 -40 800 {lab=READY}
C {devices/lab_pin.sym} -40 800 0 0 {name=l24_2 lab=READY}
N 20 800 40 800 {lab=VDD}
C {devices/lab_pin.sym} 40 800 0 0 {name=l24_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {local complement for the REFSET logic} -40 860 0 0 0.15 0.15 {}
N 280 770 280 750 {lab=READY_N}
C {devices/lab_pin.sym} 280 750 0 0 {name=l25_0 lab=READY_N}
N 280 830 280 850 {lab=VSS}
C {devices/lab_pin.sym} 280 850 0 0 {name=l25_1 lab=VSS}
N 240 800 220 800 {lab=READY}
C {devices/lab_pin.sym} 220 800 0 0 {name=l25_2 lab=READY}
N 280 800 300 800 {lab=VSS}
C {devices/lab_pin.sym} 300 800 0 0 {name=l25_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MN3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {wider than MP3 so ready couples to VSS during the ramp} 220 860 0 0 0.15 0.15 {}
N 540 830 540 850 {lab=SN}
C {devices/lab_pin.sym} 540 850 0 0 {name=l26_0 lab=SN}
N 540 770 540 750 {lab=VDD}
C {devices/lab_pin.sym} 540 750 0 0 {name=l26_1 lab=VDD}
N 500 800 480 800 {lab=READY_N}
C {devices/lab_pin.sym} 480 800 0 0 {name=l26_2 lab=READY_N}
N 540 800 560 800 {lab=VDD}
C {devices/lab_pin.sym} 560 800 0 0 {name=l26_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MP4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NOR pull-up, series pair} 480 860 0 0 0.15 0.15 {}
N 800 830 800 850 {lab=SETN}
C {devices/lab_pin.sym} 800 850 0 0 {name=l27_0 lab=SETN}
N 800 770 800 750 {lab=SN}
C {devices/lab_pin.sym} 800 750 0 0 {name=l27_1 lab=SN}
N 760 800 740 800 {lab=REF_PRESET}
C {devices/lab_pin.sym} 740 800 0 0 {name=l27_2 lab=REF_PRESET}
N 800 800 820 800 {lab=VDD}
C {devices/lab_pin.sym} 820 800 0 0 {name=l27_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MP5 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NOR pull-up, series pair} 740 860 0 0 0.15 0.15 {}
N 1060 770 1060 750 {lab=SETN}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l28_0 lab=SETN}
N 1060 830 1060 850 {lab=VSS}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l28_1 lab=VSS}
N 1020 800 1000 800 {lab=READY_N}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l28_2 lab=READY_N}
N 1060 800 1080 800 {lab=VSS}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l28_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MN4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NOR pull-down} 1000 860 0 0 0.15 0.15 {}
N 1320 770 1320 750 {lab=SETN}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l29_0 lab=SETN}
N 1320 830 1320 850 {lab=VSS}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l29_1 lab=VSS}
N 1280 800 1260 800 {lab=REF_PRESET}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l29_2 lab=REF_PRESET}
N 1320 800 1340 800 {lab=VSS}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l29_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MN5 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NOR pull-down} 1260 860 0 0 0.15 0.15 {}
N 20 1030 20 1050 {lab=SETD}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l30_0 lab=SETD}
N 20 970 20 950 {lab=VDD}
C {devices/lab_pin.sym} 20 950 0 0 {name=l30_1 lab=VDD}
N -20 1000 -40 1000 {lab=SETN}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l30_2 lab=SETN}
N 20 1000 40 1000 {lab=VDD}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l30_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP6 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {predriver, fan-out about 4} -40 1060 0 0 0.15 0.15 {}
N 280 970 280 950 {lab=SETD}
C {devices/lab_pin.sym} 280 950 0 0 {name=l31_0 lab=SETD}
N 280 1030 280 1050 {lab=VSS}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l31_1 lab=VSS}
N 240 1000 220 1000 {lab=SETN}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l31_2 lab=SETN}
N 280 1000 300 1000 {lab=VSS}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l31_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MN6 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {predriver} 220 1060 0 0 0.15 0.15 {}
N 540 1030 540 1050 {lab=SETB}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l32_0 lab=SETB}
N 540 970 540 950 {lab=VDD}
C {devices/lab_pin.sym} 540 950 0 0 {name=l32_1 lab=VDD}
N 500 1000 480 1000 {lab=SETD}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l32_2 lab=SETD}
N 540 1000 560 1000 {lab=VDD}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l32_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MP8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {predriver for the 48 um pull-down, fan-out about 4} 480 1060 0 0 0.15 0.15 {}
N 800 970 800 950 {lab=SETB}
C {devices/lab_pin.sym} 800 950 0 0 {name=l33_0 lab=SETB}
N 800 1030 800 1050 {lab=VSS}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l33_1 lab=VSS}
N 760 1000 740 1000 {lab=SETD}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l33_2 lab=SETD}
N 800 1000 820 1000 {lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l33_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MN9 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {predriver} 740 1060 0 0 0.15 0.15 {}
N 1060 1030 1060 1050 {lab=REFSET}
C {devices/lab_pin.sym} 1060 1050 0 0 {name=l34_0 lab=REFSET}
N 1060 970 1060 950 {lab=VDD}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l34_1 lab=VDD}
N 1020 1000 1000 1000 {lab=SETB}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l34_2 lab=SETB}
N 1060 1000 1080 1000 {lab=VDD}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l34_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MP7 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {pulls 16 reference cell sources to VDD within a 5 ns ref_preset} 1000 1060 0 0 0.15 0.15 {}
N 1320 970 1320 950 {lab=REFSET}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l35_0 lab=REFSET}
N 1320 1030 1320 1050 {lab=VSS}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=l35_1 lab=VSS}
N 1280 1000 1260 1000 {lab=SETB}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l35_2 lab=SETB}
N 1320 1000 1340 1000 {lab=VSS}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l35_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MN7 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {16 x 10 uA at ff within 3 mV needs under 19 ohm, 20 um gave 36 ohm at ff 85 C} 1260 1060 0 0 0.15 0.15 {}
N 20 1170 20 1150 {lab=REFSET}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l36_0 lab=REFSET}
N 20 1230 20 1250 {lab=VSS}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l36_1 lab=VSS}
N -20 1200 -40 1200 {lab=SETB}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l36_2 lab=SETB}
N 20 1200 40 1200 {lab=VSS}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l36_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {pull-down, second quarter} -40 1260 0 0 0.15 0.15 {}
N 280 1170 280 1150 {lab=REFSET}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l37_0 lab=REFSET}
N 280 1230 280 1250 {lab=VSS}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l37_1 lab=VSS}
N 240 1200 220 1200 {lab=SETB}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l37_2 lab=SETB}
N 280 1200 300 1200 {lab=VSS}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l37_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MN10 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {pull-down, third quarter} 220 1260 0 0 0.15 0.15 {}
N 540 1170 540 1150 {lab=REFSET}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l38_0 lab=REFSET}
N 540 1230 540 1250 {lab=VSS}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l38_1 lab=VSS}
N 500 1200 480 1200 {lab=SETB}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l38_2 lab=SETB}
N 540 1200 560 1200 {lab=VSS}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l38_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MN11 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {pull-down, fourth quarter} 480 1260 0 0 0.15 0.15 {}
