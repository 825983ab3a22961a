v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -260 0 0 0 {name=p1 lab=CSO}
C {devices/ipin.sym} 300 0 0 1 {name=p2 lab=CSOB}
C {devices/ipin.sym} -820 0 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 1080 0 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -820 -300 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -820 300 0 1 {name=p6 lab=VSS}
N -820 -300 -760 -300 {lab=VDD}
C {devices/lab_pin.sym} -760 -300 0 1 {name=l1 lab=VDD}
N -820 300 -760 300 {lab=VSS}
C {devices/lab_pin.sym} -760 300 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -720 -100 0 0 {name=MFP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -720 100 0 0 {name=MF L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -700 -100 -700 -130 {lab=VDD}
N -700 -130 -700 -160 {lab=VDD}
C {devices/lab_pin.sym} -700 -160 0 0 {name=l3 lab=VDD}
N -700 100 -700 130 {lab=VSS}
N -700 130 -700 160 {lab=VSS}
C {devices/lab_pin.sym} -700 160 0 0 {name=l4 lab=VSS}
N -700 -70 -700 0 {lab=LT}
N -700 0 -700 70 {lab=LT}
N -740 -100 -760 -100 {lab=SAE}
N -760 -100 -760 0 {lab=SAE}
N -760 0 -760 100 {lab=SAE}
N -760 100 -740 100 {lab=SAE}
N -820 0 -760 0 {lab=SAE}
N -700 0 -600 0 {lab=LT}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MH L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=MHP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -480 -100 -480 -130 {lab=VDD}
N -480 -130 -480 -160 {lab=VDD}
C {devices/lab_pin.sym} -480 -160 0 0 {name=l5 lab=VDD}
N -480 100 -480 130 {lab=VSS}
N -480 130 -480 160 {lab=VSS}
C {devices/lab_pin.sym} -480 160 0 0 {name=l6 lab=VSS}
N -480 -70 -480 0 {lab=HT}
N -480 0 -480 70 {lab=HT}
N -520 -100 -540 -100 {lab=LT}
N -540 -100 -540 0 {lab=LT}
N -540 0 -540 100 {lab=LT}
N -540 100 -520 100 {lab=LT}
N -600 0 -540 0 {lab=LT}
N -480 0 -420 0 {lab=HT}
N -420 0 -420 -240 {lab=HT}
N -420 -240 -100 -240 {lab=HT}
N -600 0 -600 240 {lab=LT}
N -600 240 -100 240 {lab=LT}
C {devices/lab_wire.sym} -420 -120 0 0 {name=lw_HT lab=HT}
C {devices/lab_wire.sym} -600 120 0 0 {name=lw_LT lab=LT}
T {parks LT high} -690 -72 0 0 0.15 0.15 {}
T {footer, 2 um so the
NMOS pair leads} -690 128 0 0 0.15 0.15 {}
T {header, as wide
as the footer} -470 -72 0 0 0.15 0.15 {}
T {parks HT low} -470 128 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -100 0 1 {name=MLP1 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 80 -100 0 0 {name=MLP2 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -80 100 0 1 {name=MLN1 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 80 100 0 0 {name=MLN2 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N -100 -130 -100 -240 {lab=HT}
N -100 -240 0 -240 {lab=HT}
N 0 -240 100 -240 {lab=HT}
N 100 -240 100 -130 {lab=HT}
N -100 130 -100 240 {lab=LT}
N -100 240 0 240 {lab=LT}
N 0 240 100 240 {lab=LT}
N 100 240 100 130 {lab=LT}
N -100 -100 -160 -100 {lab=VDD}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l7 lab=VDD}
N 100 -100 160 -100 {lab=VDD}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l8 lab=VDD}
N -100 100 -160 100 {lab=VSS}
C {devices/lab_pin.sym} -160 100 0 0 {name=l9 lab=VSS}
N 100 100 160 100 {lab=VSS}
C {devices/lab_pin.sym} 160 100 0 1 {name=l10 lab=VSS}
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
N -40 -20 100 -20 {lab=CSOB}
N 60 -100 40 -100 {lab=CSO}
N 40 -100 40 20 {lab=CSO}
N 40 20 40 100 {lab=CSO}
N 40 100 60 100 {lab=CSO}
N 40 20 -100 20 {lab=CSO}
T {PMOS pair, minimum L for the
lowest threshold, regenerates
at low common mode} -110 -60 0 1 0.15 0.15 {}
T {same as MLP1} 110 -60 0 0 0.15 0.15 {}
T {NMOS pair, L 0.3 for offset,
regenerates at high
common mode} -110 128 0 1 0.15 0.15 {}
T {same as MLN1} 110 128 0 0 0.15 0.15 {}
N 300 0 360 0 {lab=CSOB}
N 360 0 360 380 {lab=CSOB}
N 360 380 440 380 {lab=CSOB}
N -260 0 -260 460 {lab=CSO}
N -260 460 880 460 {lab=CSO}
N 880 460 880 380 {lab=CSO}
N 880 380 920 380 {lab=CSO}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=MSA L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 460 380 0 0 {name=MDA L=0.15 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 480 0 480 230 {lab=Q}
N 480 290 480 350 {lab=XA}
C {devices/lab_wire.sym} 480 320 0 0 {name=lw_XA lab=XA}
N 480 260 500 260 {lab=VSS}
N 500 260 500 200 {lab=VSS}
N 500 200 580 200 {lab=VSS}
C {devices/lab_pin.sym} 580 200 0 1 {name=l11 lab=VSS}
N 480 380 480 410 {lab=VSS}
N 480 410 480 440 {lab=VSS}
C {devices/lab_pin.sym} 480 440 0 0 {name=l12 lab=VSS}
N 440 260 400 260 {lab=SAE}
C {devices/lab_pin.sym} 400 260 0 0 {name=l13 lab=SAE}
C {sky130_fd_pr/nfet_01v8.sym} 940 260 0 0 {name=MSB L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 940 380 0 0 {name=MDB L=0.15 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 960 0 960 230 {lab=DOUT}
N 960 290 960 350 {lab=XB}
C {devices/lab_wire.sym} 960 320 0 0 {name=lw_XB lab=XB}
N 960 260 980 260 {lab=VSS}
N 980 260 980 200 {lab=VSS}
N 980 200 1060 200 {lab=VSS}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l14 lab=VSS}
N 960 380 960 410 {lab=VSS}
N 960 410 960 440 {lab=VSS}
C {devices/lab_pin.sym} 960 440 0 0 {name=l15 lab=VSS}
N 920 260 880 260 {lab=SAE}
C {devices/lab_pin.sym} 880 260 0 0 {name=l16 lab=SAE}
T {strobe gate, 1.26 um so the
stack beats MOP at fs} 490 288 0 0 0.15 0.15 {}
T {0.56 um, a small gate load
on the integrating node} 490 408 0 0 0.15 0.15 {}
T {same as MSA} 970 288 0 0 0.15 0.15 {}
T {same as MDA, on CSO} 970 408 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 1 {name=MKP L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 1 {name=MKN L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MOP L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MON L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 620 -100 620 -130 {lab=VDD}
N 620 -130 620 -160 {lab=VDD}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l17 lab=VDD}
N 620 100 620 130 {lab=VSS}
N 620 130 620 160 {lab=VSS}
C {devices/lab_pin.sym} 620 160 0 0 {name=l18 lab=VSS}
N 820 -100 820 -130 {lab=VDD}
N 820 -130 820 -160 {lab=VDD}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l19 lab=VDD}
N 820 100 820 130 {lab=VSS}
N 820 130 820 160 {lab=VSS}
C {devices/lab_pin.sym} 820 160 0 0 {name=l20 lab=VSS}
N 620 -70 620 0 {lab=Q}
N 620 0 620 20 {lab=Q}
N 620 20 620 70 {lab=Q}
N 480 0 620 0 {lab=Q}
N 820 -70 820 -20 {lab=DOUT}
N 820 -20 820 0 {lab=DOUT}
N 820 0 820 70 {lab=DOUT}
N 820 0 960 0 {lab=DOUT}
N 960 0 1080 0 {lab=DOUT}
N 780 -100 760 -100 {lab=Q}
N 760 -100 760 20 {lab=Q}
N 760 20 760 100 {lab=Q}
N 760 100 780 100 {lab=Q}
N 760 20 620 20 {lab=Q}
N 660 -100 680 -100 {lab=DOUT}
N 680 -100 680 -20 {lab=DOUT}
N 680 -20 680 100 {lab=DOUT}
N 680 100 660 100 {lab=DOUT}
N 680 -20 820 -20 {lab=DOUT}
C {devices/lab_wire.sym} 540 0 0 0 {name=lw_Q lab=Q}
T {keeper, L 0.5
so MSA wins} 610 -60 0 1 0.15 0.15 {}
T {keeper, L 1 so
Q follows DOUT
early} 610 128 0 1 0.15 0.15 {}
T {output for 20 fF and a
buf_2, 0.5 um so MSB wins} 830 -60 0 0 0.15 0.15 {}
T {output pull-down} 830 128 0 0 0.15 0.15 {}
T {STROBE} -820 -440 0 0 0.3 0.3 {}
T {LT and HT are two inverters from SAE, so both are driven
between strobes and the NMOS pair starts before the PMOS pair.} -820 -400 0 0 0.2 0.2 {}
T {LATCH ON THE INTEGRATING NODES} -260 -440 0 0 0.3 0.3 {}
T {CSO and CSOB sit between 0.4 and 1.5 V at the strobe, so
one of the two pairs has overdrive at any common mode.
Both pairs are off between strobes.} -260 -400 0 0 0.2 0.2 {}
T {HOLD} 440 -440 0 0 0.3 0.3 {}
T {While SAE is high, MDB pulls DOUT low when CSO won and MDA
pulls Q low when CSOB won. Between strobes both stacks are
off and MKP, MKN, MOP and MON hold DOUT. DOUT low is a stored 0.} 440 -400 0 0 0.2 0.2 {}
