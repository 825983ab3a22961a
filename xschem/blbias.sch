v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from blbias.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=BLB}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=IBL}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=IBLB}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=SENSE_EN}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=SAE}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=SAED}
C {devices/ipin.sym} -200 140 0 0 {name=p8 lab=WRITE_EN}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -200 180 0 0 {name=p10 lab=VSS}
N 20 30 20 50 {lab=BL}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_0 lab=BL}
N 20 -30 20 -50 {lab=VDDA}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_1 lab=VDDA}
N -20 0 -40 0 {lab=WRITE_EN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=WRITE_EN}
N 20 0 40 0 {lab=VDDA}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MHL L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {triode holder, about 18 kohm at tt, so a fifth to a third of the cell current reaches the conveyor} -40 60 0 0 0.15 0.15 {}
N 280 30 280 50 {lab=BLB}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_0 lab=BLB}
N 280 -30 280 -50 {lab=VDDA}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_1 lab=VDDA}
N 240 0 220 0 {lab=WRITE_EN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=WRITE_EN}
N 280 0 300 0 {lab=VDDA}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MHR L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {same as MHL, the lines are matched} 220 60 0 0 0.15 0.15 {}
N 540 30 540 50 {lab=IBL}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_0 lab=IBL}
N 540 -30 540 -50 {lab=BL}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_1 lab=BL}
N 500 0 480 0 {lab=VB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=VB}
N 540 0 560 0 {lab=VDDA}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MCL L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {conveyor, wide for gm at about 1 uA, same size as its replica MRD} 480 60 0 0 0.15 0.15 {}
N 800 30 800 50 {lab=IBLB}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_0 lab=IBLB}
N 800 -30 800 -50 {lab=BLB}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_1 lab=BLB}
N 760 0 740 0 {lab=VB}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=VB}
N 800 0 820 0 {lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MCR L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {same as MCL} 740 60 0 0 0.15 0.15 {}
N 1060 30 1060 50 {lab=VB}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_0 lab=VB}
N 1060 -30 1060 -50 {lab=VDDA}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_1 lab=VDDA}
N 1020 0 1000 0 {lab=VB}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=VB}
N 1060 0 1080 0 {lab=VDDA}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MRD L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {replica diode, sets the conveyor current equal to the sink current} 1000 60 0 0 0.15 0.15 {}
N 1320 -30 1320 -50 {lab=VB}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_0 lab=VB}
N 1320 30 1320 50 {lab=SX}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_1 lab=SX}
N 1280 0 1260 0 {lab=SENSE_EN}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=SENSE_EN}
N 1320 0 1340 0 {lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MSE L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {sink switch, short so its gate does not kick VB} 1260 60 0 0 0.15 0.15 {}
N 20 170 20 150 {lab=SX}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6_0 lab=SX}
N 20 230 20 250 {lab=SY}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_1 lab=SY}
N -20 200 -40 200 {lab=SAEDB}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6_2 lab=SAEDB}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 0 {name=l6_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {opens at the delayed strobe so the integration stops after the word line has fallen} -40 260 0 0 0.15 0.15 {}
N 280 170 280 150 {lab=SY}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7_0 lab=SY}
N 280 230 280 250 {lab=SZ}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_1 lab=SZ}
N 240 200 220 200 {lab=VDDA}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_2 lab=VDDA}
N 280 200 300 200 {lab=VSS}
C {devices/lab_pin.sym} 300 200 0 0 {name=l7_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MSL L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {bias sink, five in series give about 2 uA at tt; gate held steady so it couples nothing into VB} 220 260 0 0 0.15 0.15 {}
N 540 170 540 150 {lab=SZ}
C {devices/lab_pin.sym} 540 150 0 0 {name=l8_0 lab=SZ}
N 540 230 540 250 {lab=SW}
C {devices/lab_pin.sym} 540 250 0 0 {name=l8_1 lab=SW}
N 500 200 480 200 {lab=VDDA}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8_2 lab=VDDA}
N 540 200 560 200 {lab=VSS}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MSM L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {second of the series sink devices} 480 260 0 0 0.15 0.15 {}
N 800 170 800 150 {lab=SW}
C {devices/lab_pin.sym} 800 150 0 0 {name=l9_0 lab=SW}
N 800 230 800 250 {lab=SV}
C {devices/lab_pin.sym} 800 250 0 0 {name=l9_1 lab=SV}
N 760 200 740 200 {lab=VDDA}
C {devices/lab_pin.sym} 740 200 0 0 {name=l9_2 lab=VDDA}
N 800 200 820 200 {lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MSN L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {third of the series sink devices, each within the kit's fitted lengths} 740 260 0 0 0.15 0.15 {}
N 1060 170 1060 150 {lab=SV}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10_0 lab=SV}
N 1060 230 1060 250 {lab=SU}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l10_1 lab=SU}
N 1020 200 1000 200 {lab=VDDA}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l10_2 lab=VDDA}
N 1060 200 1080 200 {lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l10_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MSO L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {fourth of the series sink devices} 1000 260 0 0 0.15 0.15 {}
N 1320 170 1320 150 {lab=SU}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l11_0 lab=SU}
N 1320 230 1320 250 {lab=VSS}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l11_1 lab=VSS}
N 1280 200 1260 200 {lab=VDDA}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l11_2 lab=VDDA}
N 1320 200 1340 200 {lab=VSS}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l11_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MSP L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {fifth, 40 um in all like the two-device sink it replaces} 1260 260 0 0 0.15 0.15 {}
N 20 430 20 450 {lab=VB}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_0 lab=VB}
N 20 370 20 350 {lab=VDDA}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12_1 lab=VDDA}
N -20 400 -40 400 {lab=SENSE_EN}
C {devices/lab_pin.sym} -40 400 0 0 {name=l12_2 lab=SENSE_EN}
N 20 400 40 400 {lab=VDDA}
C {devices/lab_pin.sym} 40 400 0 0 {name=l12_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MUE L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {parks VB at VDDA so the conveyors are off outside sensing} -40 460 0 0 0.15 0.15 {}
N 280 430 280 450 {lab=VB}
C {devices/lab_pin.sym} 280 450 0 0 {name=l13_0 lab=VB}
N 280 370 280 350 {lab=VDDA}
C {devices/lab_pin.sym} 280 350 0 0 {name=l13_1 lab=VDDA}
N 240 400 220 400 {lab=SAEDB}
C {devices/lab_pin.sym} 220 400 0 0 {name=l13_2 lab=SAEDB}
N 280 400 300 400 {lab=VDDA}
C {devices/lab_pin.sym} 300 400 0 0 {name=l13_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MUA L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {parks VB at VDDA once the delayed strobe rises} 220 460 0 0 0.15 0.15 {}
N 540 430 540 450 {lab=SD1}
C {devices/lab_pin.sym} 540 450 0 0 {name=l14_0 lab=SD1}
N 540 370 540 350 {lab=VDDA}
C {devices/lab_pin.sym} 540 350 0 0 {name=l14_1 lab=VDDA}
N 500 400 480 400 {lab=SAE}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14_2 lab=SAE}
N 540 400 560 400 {lab=VDDA}
C {devices/lab_pin.sym} 560 400 0 0 {name=l14_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MD1P L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {delay stage, long channel} 480 460 0 0 0.15 0.15 {}
N 800 370 800 350 {lab=SD1}
C {devices/lab_pin.sym} 800 350 0 0 {name=l15_0 lab=SD1}
N 800 430 800 450 {lab=VSS}
C {devices/lab_pin.sym} 800 450 0 0 {name=l15_1 lab=VSS}
N 760 400 740 400 {lab=SAE}
C {devices/lab_pin.sym} 740 400 0 0 {name=l15_2 lab=SAE}
N 800 400 820 400 {lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l15_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MD1N L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage, long channel} 740 460 0 0 0.15 0.15 {}
N 1060 430 1060 450 {lab=SD2}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l16_0 lab=SD2}
N 1060 370 1060 350 {lab=VDDA}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l16_1 lab=VDDA}
N 1020 400 1000 400 {lab=SD1}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l16_2 lab=SD1}
N 1060 400 1080 400 {lab=VDDA}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l16_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MD2P L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {delay stage, long channel} 1000 460 0 0 0.15 0.15 {}
N 1320 370 1320 350 {lab=SD2}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l17_0 lab=SD2}
N 1320 430 1320 450 {lab=VSS}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l17_1 lab=VSS}
N 1280 400 1260 400 {lab=SD1}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l17_2 lab=SD1}
N 1320 400 1340 400 {lab=VSS}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l17_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MD2N L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage, long channel} 1260 460 0 0 0.15 0.15 {}
N 20 630 20 650 {lab=SAEDB}
C {devices/lab_pin.sym} 20 650 0 0 {name=l18_0 lab=SAEDB}
N 20 570 20 550 {lab=VDDA}
C {devices/lab_pin.sym} 20 550 0 0 {name=l18_1 lab=VDDA}
N -20 600 -40 600 {lab=SD2}
C {devices/lab_pin.sym} -40 600 0 0 {name=l18_2 lab=SD2}
N 20 600 40 600 {lab=VDDA}
C {devices/lab_pin.sym} 40 600 0 0 {name=l18_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MD3P L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {delay stage} -40 660 0 0 0.15 0.15 {}
N 280 570 280 550 {lab=SAEDB}
C {devices/lab_pin.sym} 280 550 0 0 {name=l19_0 lab=SAEDB}
N 280 630 280 650 {lab=VSS}
C {devices/lab_pin.sym} 280 650 0 0 {name=l19_1 lab=VSS}
N 240 600 220 600 {lab=SD2}
C {devices/lab_pin.sym} 220 600 0 0 {name=l19_2 lab=SD2}
N 280 600 300 600 {lab=VSS}
C {devices/lab_pin.sym} 300 600 0 0 {name=l19_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MD3N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 220 660 0 0 0.15 0.15 {}
N 540 630 540 650 {lab=SAED}
C {devices/lab_pin.sym} 540 650 0 0 {name=l20_0 lab=SAED}
N 540 570 540 550 {lab=VDDA}
C {devices/lab_pin.sym} 540 550 0 0 {name=l20_1 lab=VDDA}
N 500 600 480 600 {lab=SAEDB}
C {devices/lab_pin.sym} 480 600 0 0 {name=l20_2 lab=SAEDB}
N 540 600 560 600 {lab=VDDA}
C {devices/lab_pin.sym} 560 600 0 0 {name=l20_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MD4P L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {strobe driver into the VSA tail and head} 480 660 0 0 0.15 0.15 {}
N 800 570 800 550 {lab=SAED}
C {devices/lab_pin.sym} 800 550 0 0 {name=l21_0 lab=SAED}
N 800 630 800 650 {lab=VSS}
C {devices/lab_pin.sym} 800 650 0 0 {name=l21_1 lab=VSS}
N 760 600 740 600 {lab=SAEDB}
C {devices/lab_pin.sym} 740 600 0 0 {name=l21_2 lab=SAEDB}
N 800 600 820 600 {lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l21_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MD4N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {strobe driver} 740 660 0 0 0.15 0.15 {}
