v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -260 0 0 0 {name=p1 lab=CSO}
C {devices/ipin.sym} 300 0 0 1 {name=p2 lab=CSOB}
C {devices/ipin.sym} -680 0 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 1620 -170 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -680 -320 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -680 320 0 1 {name=p6 lab=VSS}
N -680 -320 -540 -320 {lab=VDD}
N -540 -320 0 -320 {lab=VDD}
N 0 -320 720 -320 {lab=VDD}
N 720 -320 940 -320 {lab=VDD}
N 940 -320 1120 -320 {lab=VDD}
N 1120 -320 1340 -320 {lab=VDD}
N 1340 -320 1360 -320 {lab=VDD}
N -680 320 -540 320 {lab=VSS}
N -540 320 0 320 {lab=VSS}
N -540 -100 -540 -320 {lab=VDD}
N -540 100 -540 320 {lab=VSS}
N -540 -70 -540 -100 {lab=VDD}
N -540 70 -540 100 {lab=VSS}
N -580 -70 -600 -70 {lab=SAE}
N -600 -70 -600 0 {lab=SAE}
N -600 0 -600 70 {lab=SAE}
N -600 70 -580 70 {lab=SAE}
N -540 -40 -540 0 {lab=SAEB}
N -540 0 -540 40 {lab=SAEB}
N -680 0 -600 0 {lab=SAE}
N -540 0 -440 0 {lab=SAEB}
N -440 0 -440 -120 {lab=SAEB}
N -440 -120 -440 -230 {lab=SAEB}
N -440 -230 -40 -230 {lab=SAEB}
N 0 -260 0 -320 {lab=VDD}
N 0 -230 0 -260 {lab=VDD}
N 0 260 0 320 {lab=VSS}
N 0 230 0 260 {lab=VSS}
N 0 -200 0 -160 {lab=HT}
N -100 -130 -100 -160 {lab=HT}
N -100 -160 0 -160 {lab=HT}
N 0 -160 100 -160 {lab=HT}
N 100 -160 100 -130 {lab=HT}
N 100 -160 200 -160 {lab=HT}
N 200 -160 360 -160 {lab=HT}
N 0 200 0 160 {lab=LT}
N -100 130 -100 160 {lab=LT}
N -100 160 0 160 {lab=LT}
N 0 160 100 160 {lab=LT}
N 100 160 100 130 {lab=LT}
N 100 160 200 160 {lab=LT}
N 200 160 360 160 {lab=LT}
N -100 -100 -190 -100 {lab=VDD}
N 100 -100 190 -100 {lab=VDD}
N -100 100 -190 100 {lab=VSS}
N 100 100 190 100 {lab=VSS}
N -100 -70 -100 0 {lab=CSO}
N -100 0 -100 20 {lab=CSO}
N -100 20 -100 70 {lab=CSO}
N 100 -70 100 -20 {lab=CSOB}
N 100 -20 100 0 {lab=CSOB}
N 100 0 100 70 {lab=CSOB}
N -260 0 -100 0 {lab=CSO}
N 100 0 300 0 {lab=CSOB}
N -60 -100 -40 -100 {lab=CSOB}
N -40 -100 -40 -20 {lab=CSOB}
N -40 -20 -40 100 {lab=CSOB}
N -40 100 -60 100 {lab=CSOB}
N 60 -100 40 -100 {lab=CSO}
N 40 -100 40 20 {lab=CSO}
N 40 20 40 100 {lab=CSO}
N 40 100 60 100 {lab=CSO}
N -40 -20 100 -20 {lab=CSOB}
N 40 20 -100 20 {lab=CSO}
N -40 230 -80 230 {lab=SAE}
N 320 -130 300 -130 {lab=SAEB}
N 320 130 300 130 {lab=SAE}
N 360 -130 360 -100 {lab=VSS}
N 360 -100 360 -80 {lab=VSS}
N 360 130 360 100 {lab=VDD}
N 360 100 360 80 {lab=VDD}
N 560 90 720 90 {lab=VSS}
N 720 90 1120 90 {lab=VSS}
N 1120 90 1360 90 {lab=VSS}
N 560 250 720 250 {lab=VDD}
N 720 250 940 250 {lab=VDD}
N 940 250 1120 250 {lab=VDD}
N 1120 250 1340 250 {lab=VDD}
N 1340 250 1360 250 {lab=VDD}
N 560 660 720 660 {lab=VSS}
N 720 660 1120 660 {lab=VSS}
N 1120 660 1360 660 {lab=VSS}
N 720 -280 720 -320 {lab=VDD}
N 720 -250 720 -280 {lab=VDD}
N 940 -280 940 -320 {lab=VDD}
N 940 -250 940 -280 {lab=VDD}
N 720 50 720 90 {lab=VSS}
N 720 20 720 50 {lab=VSS}
N 720 -100 810 -100 {lab=VSS}
N 720 -220 720 -170 {lab=SN}
N 720 -170 720 -130 {lab=SN}
N 940 -220 940 -170 {lab=SN}
N 720 -170 940 -170 {lab=SN}
N 720 -70 720 -40 {lab=GX}
N 720 -40 720 -10 {lab=GX}
N 680 -250 660 -250 {lab=SAE}
N 660 -250 660 -170 {lab=SAE}
N 660 -170 660 -100 {lab=SAE}
N 660 -100 680 -100 {lab=SAE}
N 900 -250 870 -250 {lab=CSO}
N 680 20 640 20 {lab=CSO}
N 660 -170 620 -170 {lab=SAE}
N 1120 -280 1120 -320 {lab=VDD}
N 1120 -250 1120 -280 {lab=VDD}
N 1340 -280 1340 -320 {lab=VDD}
N 1340 -250 1340 -280 {lab=VDD}
N 1120 50 1120 90 {lab=VSS}
N 1120 20 1120 50 {lab=VSS}
N 1120 -100 1210 -100 {lab=VSS}
N 1120 -220 1120 -170 {lab=H}
N 1120 -170 1120 -130 {lab=H}
N 1340 -220 1340 -170 {lab=H}
N 1120 -170 1340 -170 {lab=H}
N 1120 -70 1120 -40 {lab=AX}
N 1120 -40 1120 -10 {lab=AX}
N 1080 -250 1060 -250 {lab=SN}
N 1060 -250 1060 -170 {lab=SN}
N 1060 -170 1060 -100 {lab=SN}
N 1060 -100 1080 -100 {lab=SN}
N 1300 -250 1270 -250 {lab=HB}
N 1080 20 1040 20 {lab=HB}
N 940 -170 1000 -170 {lab=SN}
N 1000 -170 1060 -170 {lab=SN}
N 720 290 720 250 {lab=VDD}
N 720 320 720 290 {lab=VDD}
N 940 290 940 250 {lab=VDD}
N 940 320 940 290 {lab=VDD}
N 720 620 720 660 {lab=VSS}
N 720 590 720 620 {lab=VSS}
N 720 470 810 470 {lab=VSS}
N 720 350 720 400 {lab=RN}
N 720 400 720 440 {lab=RN}
N 940 350 940 400 {lab=RN}
N 720 400 940 400 {lab=RN}
N 720 500 720 530 {lab=KX}
N 720 530 720 560 {lab=KX}
N 680 320 660 320 {lab=SAE}
N 660 320 660 400 {lab=SAE}
N 660 400 660 470 {lab=SAE}
N 660 470 680 470 {lab=SAE}
N 900 320 870 320 {lab=CSOB}
N 680 590 640 590 {lab=CSOB}
N 660 400 620 400 {lab=SAE}
N 1120 290 1120 250 {lab=VDD}
N 1120 320 1120 290 {lab=VDD}
N 1340 290 1340 250 {lab=VDD}
N 1340 320 1340 290 {lab=VDD}
N 1120 620 1120 660 {lab=VSS}
N 1120 590 1120 620 {lab=VSS}
N 1120 470 1210 470 {lab=VSS}
N 1120 350 1120 400 {lab=HB}
N 1120 400 1120 440 {lab=HB}
N 1340 350 1340 400 {lab=HB}
N 1120 400 1340 400 {lab=HB}
N 1120 500 1120 530 {lab=BX}
N 1120 530 1120 560 {lab=BX}
N 1080 320 1060 320 {lab=RN}
N 1060 320 1060 400 {lab=RN}
N 1060 400 1060 470 {lab=RN}
N 1060 470 1080 470 {lab=RN}
N 1300 320 1270 320 {lab=H}
N 1080 590 1040 590 {lab=H}
N 940 400 1000 400 {lab=RN}
N 1000 400 1060 400 {lab=RN}
N 1340 400 1420 400 {lab=HB}
N 1520 -270 1520 -320 {lab=VDD}
N 1520 -70 1520 90 {lab=VSS}
N 1520 -240 1520 -270 {lab=VDD}
N 1520 -100 1520 -70 {lab=VSS}
N 1480 -240 1460 -240 {lab=H}
N 1460 -240 1460 -170 {lab=H}
N 1460 -170 1460 -100 {lab=H}
N 1460 -100 1480 -100 {lab=H}
N 1520 -210 1520 -170 {lab=DOUT}
N 1520 -170 1520 -130 {lab=DOUT}
N 1340 -170 1400 -170 {lab=H}
N 1400 -170 1460 -170 {lab=H}
N 1520 -170 1620 -170 {lab=DOUT}
N 1360 -320 1520 -320 {lab=VDD}
N 1360 90 1520 90 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -560 -70 0 0 {name=MSP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -560 70 0 0 {name=MSN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {strobe inverter
for the header} -530 -42 0 0 0.15 0.15 {}
T {strobe inverter} -530 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} -440 -120 0 0 {name=lw_SAEB_-440_-120 lab=SAEB}
C {sky130_fd_pr/pfet_01v8.sym} -20 -230 0 0 {name=MH L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -80 -100 0 1 {name=MLP1 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 80 -100 0 0 {name=MLP2 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -80 100 0 1 {name=MLN1 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 80 100 0 0 {name=MLN2 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 230 0 0 {name=MF L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 340 -130 0 0 {name=MHP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 340 130 0 0 {name=MFP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 200 -160 0 0 {name=lw_HT_200_-160 lab=HT}
C {devices/lab_wire.sym} 200 160 0 0 {name=lw_LT_200_160 lab=LT}
C {devices/lab_pin.sym} -190 -100 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 190 -100 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -190 100 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 190 100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} -80 230 0 0 {name=l5 lab=SAE}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l6 lab=SAEB}
C {devices/lab_pin.sym} 300 130 0 0 {name=l7 lab=SAE}
C {devices/lab_pin.sym} 360 -80 0 0 {name=lr_VSS_360_-80 lab=VSS}
C {devices/lab_pin.sym} 360 80 0 0 {name=lr_VDD_360_80 lab=VDD}
T {header, wider than the pair
so the pair sets the current} 10 -202 0 0 0.15 0.15 {}
T {footer} 10 258 0 0 0.15 0.15 {}
T {PMOS pair, minimum length for
the lowest threshold. Regenerates
at low common mode} -110 -60 0 1 0.15 0.15 {}
T {same as MLP1} 110 -60 0 0 0.15 0.15 {}
T {NMOS pair, longer than minimum
for offset. Regenerates at
high common mode} -110 128 0 1 0.15 0.15 {}
T {same as MLN1} 110 128 0 0 0.15 0.15 {}
T {holds HT low between strobes, so
the PMOS pair cannot regenerate on
the integrating nodes before sae} 370 -102 0 0 0.15 0.15 {}
T {holds LT high between strobes,
so the NMOS pair cannot either} 370 158 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 560 90 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 560 250 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 560 660 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MG1P L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 920 -250 0 0 {name=MG2P L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MG1N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=MG2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 810 -100 0 1 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 720 -40 0 0 {name=lw_GX_720_-40 lab=GX}
C {devices/lab_pin.sym} 870 -250 0 0 {name=l12 lab=CSO}
C {devices/lab_pin.sym} 640 20 0 0 {name=l13 lab=CSO}
T {gated set, minimum} 730 -222 0 0 0.15 0.15 {}
T {gated set, minimum
gate load on CSO} 950 -222 0 0 0.15 0.15 {}
T {gated set} 730 -72 0 0 0.15 0.15 {}
T {gated set} 730 48 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l14 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MA1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -250 0 0 {name=MA2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MA3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 20 0 0 {name=MA4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1210 -100 0 1 {name=l15 lab=VSS}
C {devices/lab_wire.sym} 1120 -40 0 0 {name=lw_AX_1120_-40 lab=AX}
C {devices/lab_pin.sym} 1270 -250 0 0 {name=l16 lab=HB}
C {devices/lab_pin.sym} 1040 20 0 0 {name=l17 lab=HB}
T {NAND set side} 1130 -222 0 0 0.15 0.15 {}
T {NAND set side} 1350 -222 0 0 0.15 0.15 {}
T {NAND set side,
two in series} 1130 -72 0 0 0.15 0.15 {}
T {NAND set side} 1130 48 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1000 -170 0 0 {name=lw_SN_1000_-170 lab=SN}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=MK1P L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 920 320 0 0 {name=MK2P L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 470 0 0 {name=MK1N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 590 0 0 {name=MK2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 810 470 0 1 {name=l18 lab=VSS}
C {devices/lab_wire.sym} 720 530 0 0 {name=lw_KX_720_530 lab=KX}
C {devices/lab_pin.sym} 870 320 0 0 {name=l19 lab=CSOB}
C {devices/lab_pin.sym} 640 590 0 0 {name=l20 lab=CSOB}
T {gated reset, minimum} 730 348 0 0 0.15 0.15 {}
T {gated reset, minimum
gate load on CSOB} 950 348 0 0 0.15 0.15 {}
T {gated reset} 730 498 0 0 0.15 0.15 {}
T {gated reset} 730 618 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 400 0 0 {name=l21 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=MB1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1320 320 0 0 {name=MB2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 470 0 0 {name=MB3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 590 0 0 {name=MB4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1210 470 0 1 {name=l22 lab=VSS}
C {devices/lab_wire.sym} 1120 530 0 0 {name=lw_BX_1120_530 lab=BX}
C {devices/lab_pin.sym} 1270 320 0 0 {name=l23 lab=H}
C {devices/lab_pin.sym} 1040 590 0 0 {name=l24 lab=H}
T {NAND reset side} 1130 348 0 0 0.15 0.15 {}
T {NAND reset side} 1350 348 0 0 0.15 0.15 {}
T {NAND reset side,
two in series} 1130 498 0 0 0.15 0.15 {}
T {NAND reset side} 1130 618 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1000 400 0 0 {name=lw_RN_1000_400 lab=RN}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l25 lab=HB}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -240 0 0 {name=MOP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MON L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {output inverter for 20 fF
and a buf_2 input} 1530 -212 0 0 0.15 0.15 {}
T {output inverter} 1530 -72 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1400 -170 0 0 {name=lw_H_1400_-170 lab=H}
T {Latch on the integrating nodes, with both a PMOS and an NMOS cross-coupled pair. CSO and CSOB
fall from VDD to anywhere from 0.5 to 1.3 V by the strobe, and the kit's thresholds (about 0.7 V
for the NMOS and 0.9 V for a 0.3 um PMOS) leave a one-polarity input pair without overdrive
somewhere in that range. Header and footer are off until sae, and HT and LT are parked at the
far rails, so neither pair conducts while the CSA integrates.} -680 -460 0 0 0.2 0.2 {}
T {Set and reset of the hold latch,
open only while sae is high.} 580 -400 0 0 0.2 0.2 {}
T {Hold latch of two NANDs. H goes high
when CSO won and holds between strobes.} 1000 -400 0 0 0.2 0.2 {}
T {DOUT is low when CSO won,
which is a stored 0.} 1440 -400 0 0 0.2 0.2 {}
