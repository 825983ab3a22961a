v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from vsa.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CSO}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=CSOB}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
N 20 30 20 50 {lab=SAEB}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_0 lab=SAEB}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_1 lab=VDD}
N -20 0 -40 0 {lab=SAE}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=SAE}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {strobe inverter for the header} -40 60 0 0 0.15 0.15 {}
N 280 -30 280 -50 {lab=SAEB}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_0 lab=SAEB}
N 280 30 280 50 {lab=VSS}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_1 lab=VSS}
N 240 0 220 0 {lab=SAE}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=SAE}
N 280 0 300 0 {lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MSN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {strobe inverter} 220 60 0 0 0.15 0.15 {}
N 540 30 540 50 {lab=HT}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_0 lab=HT}
N 540 -30 540 -50 {lab=VDD}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_1 lab=VDD}
N 500 0 480 0 {lab=SAEB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=SAEB}
N 540 0 560 0 {lab=VDD}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MH L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {header, wider than the pair so the pair sets the current} 480 60 0 0 0.15 0.15 {}
N 800 -30 800 -50 {lab=LT}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_0 lab=LT}
N 800 30 800 50 {lab=VSS}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_1 lab=VSS}
N 760 0 740 0 {lab=SAE}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=SAE}
N 800 0 820 0 {lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MF L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {footer} 740 60 0 0 0.15 0.15 {}
N 1060 30 1060 50 {lab=CSO}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_0 lab=CSO}
N 1060 -30 1060 -50 {lab=HT}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_1 lab=HT}
N 1020 0 1000 0 {lab=CSOB}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=CSOB}
N 1060 0 1080 0 {lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MLP1 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {PMOS pair, minimum length for the lowest threshold; regenerates at low common mode} 1000 60 0 0 0.15 0.15 {}
N 1320 30 1320 50 {lab=CSOB}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_0 lab=CSOB}
N 1320 -30 1320 -50 {lab=HT}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_1 lab=HT}
N 1280 0 1260 0 {lab=CSO}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=CSO}
N 1320 0 1340 0 {lab=VDD}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MLP2 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {same as MLP1} 1260 60 0 0 0.15 0.15 {}
N 20 170 20 150 {lab=CSO}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6_0 lab=CSO}
N 20 230 20 250 {lab=LT}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_1 lab=LT}
N -20 200 -40 200 {lab=CSOB}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6_2 lab=CSOB}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 0 {name=l6_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MLN1 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NMOS pair, longer than minimum for offset; regenerates at high common mode} -40 260 0 0 0.15 0.15 {}
N 280 170 280 150 {lab=CSOB}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7_0 lab=CSOB}
N 280 230 280 250 {lab=LT}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_1 lab=LT}
N 240 200 220 200 {lab=CSO}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_2 lab=CSO}
N 280 200 300 200 {lab=VSS}
C {devices/lab_pin.sym} 300 200 0 0 {name=l7_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MLN2 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {same as MLN1} 220 260 0 0 0.15 0.15 {}
N 540 170 540 150 {lab=HT}
C {devices/lab_pin.sym} 540 150 0 0 {name=l8_0 lab=HT}
N 540 230 540 250 {lab=VSS}
C {devices/lab_pin.sym} 540 250 0 0 {name=l8_1 lab=VSS}
N 500 200 480 200 {lab=SAEB}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8_2 lab=SAEB}
N 540 200 560 200 {lab=VSS}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MHP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {holds HT low between strobes, so the PMOS pair cannot regenerate on the integrating nodes before sae} 480 260 0 0 0.15 0.15 {}
N 800 230 800 250 {lab=LT}
C {devices/lab_pin.sym} 800 250 0 0 {name=l9_0 lab=LT}
N 800 170 800 150 {lab=VDD}
C {devices/lab_pin.sym} 800 150 0 0 {name=l9_1 lab=VDD}
N 760 200 740 200 {lab=SAE}
C {devices/lab_pin.sym} 740 200 0 0 {name=l9_2 lab=SAE}
N 800 200 820 200 {lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MFP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {holds LT high between strobes, so the NMOS pair cannot either} 740 260 0 0 0.15 0.15 {}
N 1060 230 1060 250 {lab=SN}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l10_0 lab=SN}
N 1060 170 1060 150 {lab=VDD}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10_1 lab=VDD}
N 1020 200 1000 200 {lab=SAE}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l10_2 lab=SAE}
N 1060 200 1080 200 {lab=VDD}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l10_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MG1P L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {gated set, minimum} 1000 260 0 0 0.15 0.15 {}
N 1320 230 1320 250 {lab=SN}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l11_0 lab=SN}
N 1320 170 1320 150 {lab=VDD}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l11_1 lab=VDD}
N 1280 200 1260 200 {lab=CSO}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l11_2 lab=CSO}
N 1320 200 1340 200 {lab=VDD}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l11_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MG2P L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {gated set, minimum gate load on CSO} 1260 260 0 0 0.15 0.15 {}
N 20 370 20 350 {lab=SN}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12_0 lab=SN}
N 20 430 20 450 {lab=GX}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_1 lab=GX}
N -20 400 -40 400 {lab=SAE}
C {devices/lab_pin.sym} -40 400 0 0 {name=l12_2 lab=SAE}
N 20 400 40 400 {lab=VSS}
C {devices/lab_pin.sym} 40 400 0 0 {name=l12_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MG1N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {gated set} -40 460 0 0 0.15 0.15 {}
N 280 370 280 350 {lab=GX}
C {devices/lab_pin.sym} 280 350 0 0 {name=l13_0 lab=GX}
N 280 430 280 450 {lab=VSS}
C {devices/lab_pin.sym} 280 450 0 0 {name=l13_1 lab=VSS}
N 240 400 220 400 {lab=CSO}
C {devices/lab_pin.sym} 220 400 0 0 {name=l13_2 lab=CSO}
N 280 400 300 400 {lab=VSS}
C {devices/lab_pin.sym} 300 400 0 0 {name=l13_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MG2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {gated set} 220 460 0 0 0.15 0.15 {}
N 540 430 540 450 {lab=RN}
C {devices/lab_pin.sym} 540 450 0 0 {name=l14_0 lab=RN}
N 540 370 540 350 {lab=VDD}
C {devices/lab_pin.sym} 540 350 0 0 {name=l14_1 lab=VDD}
N 500 400 480 400 {lab=SAE}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14_2 lab=SAE}
N 540 400 560 400 {lab=VDD}
C {devices/lab_pin.sym} 560 400 0 0 {name=l14_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MK1P L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {gated reset, minimum} 480 460 0 0 0.15 0.15 {}
N 800 430 800 450 {lab=RN}
C {devices/lab_pin.sym} 800 450 0 0 {name=l15_0 lab=RN}
N 800 370 800 350 {lab=VDD}
C {devices/lab_pin.sym} 800 350 0 0 {name=l15_1 lab=VDD}
N 760 400 740 400 {lab=CSOB}
C {devices/lab_pin.sym} 740 400 0 0 {name=l15_2 lab=CSOB}
N 800 400 820 400 {lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l15_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MK2P L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {gated reset, minimum gate load on CSOB} 740 460 0 0 0.15 0.15 {}
N 1060 370 1060 350 {lab=RN}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l16_0 lab=RN}
N 1060 430 1060 450 {lab=KX}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l16_1 lab=KX}
N 1020 400 1000 400 {lab=SAE}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l16_2 lab=SAE}
N 1060 400 1080 400 {lab=VSS}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l16_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MK1N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {gated reset} 1000 460 0 0 0.15 0.15 {}
N 1320 370 1320 350 {lab=KX}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l17_0 lab=KX}
N 1320 430 1320 450 {lab=VSS}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l17_1 lab=VSS}
N 1280 400 1260 400 {lab=CSOB}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l17_2 lab=CSOB}
N 1320 400 1340 400 {lab=VSS}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l17_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MK2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {gated reset} 1260 460 0 0 0.15 0.15 {}
N 20 630 20 650 {lab=H}
C {devices/lab_pin.sym} 20 650 0 0 {name=l18_0 lab=H}
N 20 570 20 550 {lab=VDD}
C {devices/lab_pin.sym} 20 550 0 0 {name=l18_1 lab=VDD}
N -20 600 -40 600 {lab=SN}
C {devices/lab_pin.sym} -40 600 0 0 {name=l18_2 lab=SN}
N 20 600 40 600 {lab=VDD}
C {devices/lab_pin.sym} 40 600 0 0 {name=l18_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MA1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND set side} -40 660 0 0 0.15 0.15 {}
N 280 630 280 650 {lab=H}
C {devices/lab_pin.sym} 280 650 0 0 {name=l19_0 lab=H}
N 280 570 280 550 {lab=VDD}
C {devices/lab_pin.sym} 280 550 0 0 {name=l19_1 lab=VDD}
N 240 600 220 600 {lab=HB}
C {devices/lab_pin.sym} 220 600 0 0 {name=l19_2 lab=HB}
N 280 600 300 600 {lab=VDD}
C {devices/lab_pin.sym} 300 600 0 0 {name=l19_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MA2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND set side} 220 660 0 0 0.15 0.15 {}
N 540 570 540 550 {lab=H}
C {devices/lab_pin.sym} 540 550 0 0 {name=l20_0 lab=H}
N 540 630 540 650 {lab=AX}
C {devices/lab_pin.sym} 540 650 0 0 {name=l20_1 lab=AX}
N 500 600 480 600 {lab=SN}
C {devices/lab_pin.sym} 480 600 0 0 {name=l20_2 lab=SN}
N 540 600 560 600 {lab=VSS}
C {devices/lab_pin.sym} 560 600 0 0 {name=l20_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MA3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NAND set side, two in series} 480 660 0 0 0.15 0.15 {}
N 800 570 800 550 {lab=AX}
C {devices/lab_pin.sym} 800 550 0 0 {name=l21_0 lab=AX}
N 800 630 800 650 {lab=VSS}
C {devices/lab_pin.sym} 800 650 0 0 {name=l21_1 lab=VSS}
N 760 600 740 600 {lab=HB}
C {devices/lab_pin.sym} 740 600 0 0 {name=l21_2 lab=HB}
N 800 600 820 600 {lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l21_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MA4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NAND set side} 740 660 0 0 0.15 0.15 {}
N 1060 630 1060 650 {lab=HB}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l22_0 lab=HB}
N 1060 570 1060 550 {lab=VDD}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l22_1 lab=VDD}
N 1020 600 1000 600 {lab=RN}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l22_2 lab=RN}
N 1060 600 1080 600 {lab=VDD}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l22_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MB1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND reset side} 1000 660 0 0 0.15 0.15 {}
N 1320 630 1320 650 {lab=HB}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l23_0 lab=HB}
N 1320 570 1320 550 {lab=VDD}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l23_1 lab=VDD}
N 1280 600 1260 600 {lab=H}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l23_2 lab=H}
N 1320 600 1340 600 {lab=VDD}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l23_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MB2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {NAND reset side} 1260 660 0 0 0.15 0.15 {}
N 20 770 20 750 {lab=HB}
C {devices/lab_pin.sym} 20 750 0 0 {name=l24_0 lab=HB}
N 20 830 20 850 {lab=BX}
C {devices/lab_pin.sym} 20 850 0 0 {name=l24_1 lab=BX}
N -20 800 -40 800 {lab=RN}
C {devices/lab_pin.sym} -40 800 0 0 {name=l24_2 lab=RN}
N 20 800 40 800 {lab=VSS}
C {devices/lab_pin.sym} 40 800 0 0 {name=l24_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NAND reset side, two in series} -40 860 0 0 0.15 0.15 {}
N 280 770 280 750 {lab=BX}
C {devices/lab_pin.sym} 280 750 0 0 {name=l25_0 lab=BX}
N 280 830 280 850 {lab=VSS}
C {devices/lab_pin.sym} 280 850 0 0 {name=l25_1 lab=VSS}
N 240 800 220 800 {lab=H}
C {devices/lab_pin.sym} 220 800 0 0 {name=l25_2 lab=H}
N 280 800 300 800 {lab=VSS}
C {devices/lab_pin.sym} 300 800 0 0 {name=l25_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MB4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {NAND reset side} 220 860 0 0 0.15 0.15 {}
N 540 830 540 850 {lab=DOUT}
C {devices/lab_pin.sym} 540 850 0 0 {name=l26_0 lab=DOUT}
N 540 770 540 750 {lab=VDD}
C {devices/lab_pin.sym} 540 750 0 0 {name=l26_1 lab=VDD}
N 500 800 480 800 {lab=H}
C {devices/lab_pin.sym} 480 800 0 0 {name=l26_2 lab=H}
N 540 800 560 800 {lab=VDD}
C {devices/lab_pin.sym} 560 800 0 0 {name=l26_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MOP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {output inverter for 20 fF and a buf_2 input} 480 860 0 0 0.15 0.15 {}
N 800 770 800 750 {lab=DOUT}
C {devices/lab_pin.sym} 800 750 0 0 {name=l27_0 lab=DOUT}
N 800 830 800 850 {lab=VSS}
C {devices/lab_pin.sym} 800 850 0 0 {name=l27_1 lab=VSS}
N 760 800 740 800 {lab=H}
C {devices/lab_pin.sym} 740 800 0 0 {name=l27_2 lab=H}
N 800 800 820 800 {lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l27_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MON L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {output inverter} 740 860 0 0 0.15 0.15 {}
