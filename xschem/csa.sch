v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py from csa.dev} 0 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=IBL}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=IBLB}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=REF}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=CSO}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=CSOB}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=SENSE_EN}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=SAED}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=VSS}
N 20 -30 20 -50 {lab=IBL}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0_0 lab=IBL}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0_1 lab=VSS}
N -20 0 -40 0 {lab=IBL}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_2 lab=IBL}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDA L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {mirror input of the BL conveyor, long for matching} -40 60 0 0 0.15 0.15 {}
N 280 -30 280 -50 {lab=IBLB}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l1_0 lab=IBLB}
N 280 30 280 50 {lab=VSS}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1_1 lab=VSS}
N 240 0 220 0 {lab=IBLB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_2 lab=IBLB}
N 280 0 300 0 {lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MDB L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {mirror input of the BLB conveyor, same as MDA} 220 60 0 0 0.15 0.15 {}
N 540 -30 540 -50 {lab=CSO}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l2_0 lab=CSO}
N 540 30 540 50 {lab=VSS}
C {devices/lab_pin.sym} 540 50 0 0 {name=l2_1 lab=VSS}
N 500 0 480 0 {lab=IBL}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=IBL}
N 540 0 560 0 {lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MOA L=3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {discharges CSO by about a quarter of the BL current; the common mode ends near 0.9 V at tt, where the mirror is still saturated} 480 60 0 0 0.15 0.15 {}
N 800 -30 800 -50 {lab=CSOB}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l3_0 lab=CSOB}
N 800 30 800 50 {lab=VSS}
C {devices/lab_pin.sym} 800 50 0 0 {name=l3_1 lab=VSS}
N 760 0 740 0 {lab=IBLB}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3_2 lab=IBLB}
N 800 0 820 0 {lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MOB L=3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {same as MOA} 740 60 0 0 0.15 0.15 {}
N 1060 30 1060 50 {lab=CSO}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l4_0 lab=CSO}
N 1060 -30 1060 -50 {lab=VDD}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l4_1 lab=VDD}
N 1020 0 1000 0 {lab=EQB}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l4_2 lab=EQB}
N 1060 0 1080 0 {lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l4_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {precharge to VDD while equalised; no load during the integration} 1000 60 0 0 0.15 0.15 {}
N 1320 30 1320 50 {lab=CSOB}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l5_0 lab=CSOB}
N 1320 -30 1320 -50 {lab=VDD}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l5_1 lab=VDD}
N 1280 0 1260 0 {lab=EQB}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l5_2 lab=EQB}
N 1320 0 1340 0 {lab=VDD}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l5_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {same as MPA} 1260 60 0 0 0.15 0.15 {}
N 20 170 20 150 {lab=CSO}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6_0 lab=CSO}
N 20 230 20 250 {lab=CSOB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_1 lab=CSOB}
N -20 200 -40 200 {lab=EQ}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6_2 lab=EQ}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 0 {name=l6_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {equaliser between the outputs} -40 260 0 0 0.15 0.15 {}
N 280 230 280 250 {lab=EQ}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_0 lab=EQ}
N 280 170 280 150 {lab=EQP}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7_1 lab=EQP}
N 240 200 220 200 {lab=SENSE_EN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_2 lab=SENSE_EN}
N 280 200 300 200 {lab=VDD}
C {devices/lab_pin.sym} 300 200 0 0 {name=l7_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MEP L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {sets EQ between reads; twice the single width, so the series pair still beats the keeper} 220 260 0 0 0.15 0.15 {}
N 540 230 540 250 {lab=EQP}
C {devices/lab_pin.sym} 540 250 0 0 {name=l8_0 lab=EQP}
N 540 170 540 150 {lab=VDD}
C {devices/lab_pin.sym} 540 150 0 0 {name=l8_1 lab=VDD}
N 500 200 480 200 {lab=SAED}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8_2 lab=SAED}
N 540 200 560 200 {lab=VDD}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MEQ L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {and only once the strobe has fallen, so the precharge never fights the VSA latch on CSO and CSOB} 480 260 0 0 0.15 0.15 {}
N 800 170 800 150 {lab=EQ}
C {devices/lab_pin.sym} 800 150 0 0 {name=l9_0 lab=EQ}
N 800 230 800 250 {lab=EQX}
C {devices/lab_pin.sym} 800 250 0 0 {name=l9_1 lab=EQX}
N 760 200 740 200 {lab=REF}
C {devices/lab_pin.sym} 740 200 0 0 {name=l9_2 lab=REF}
N 800 200 820 200 {lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MER L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {replica of the REF rise, the cell NMOS sees the same edge} 740 260 0 0 0.15 0.15 {}
N 1060 170 1060 150 {lab=EQX}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10_0 lab=EQX}
N 1060 230 1060 250 {lab=VSS}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l10_1 lab=VSS}
N 1020 200 1000 200 {lab=SENSE_EN}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l10_2 lab=SENSE_EN}
N 1060 200 1080 200 {lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l10_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MES L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {only while sensing} 1000 260 0 0 0.15 0.15 {}
N 1320 170 1320 150 {lab=EQ}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l11_0 lab=EQ}
N 1320 230 1320 250 {lab=VSS}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l11_1 lab=VSS}
N 1280 200 1260 200 {lab=EQB}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l11_2 lab=EQB}
N 1320 200 1340 200 {lab=VSS}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l11_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MEK L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {keeper, holds the release after REF falls at the end of T1} 1260 260 0 0 0.15 0.15 {}
N 20 430 20 450 {lab=EQB}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_0 lab=EQB}
N 20 370 20 350 {lab=VDD}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12_1 lab=VDD}
N -20 400 -40 400 {lab=EQ}
C {devices/lab_pin.sym} -40 400 0 0 {name=l12_2 lab=EQ}
N 20 400 40 400 {lab=VDD}
C {devices/lab_pin.sym} 40 400 0 0 {name=l12_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MFP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {precharge gate drive} -40 460 0 0 0.15 0.15 {}
N 280 370 280 350 {lab=EQB}
C {devices/lab_pin.sym} 280 350 0 0 {name=l13_0 lab=EQB}
N 280 430 280 450 {lab=VSS}
C {devices/lab_pin.sym} 280 450 0 0 {name=l13_1 lab=VSS}
N 240 400 220 400 {lab=EQ}
C {devices/lab_pin.sym} 220 400 0 0 {name=l13_2 lab=EQ}
N 280 400 300 400 {lab=VSS}
C {devices/lab_pin.sym} 300 400 0 0 {name=l13_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MFN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {precharge gate drive} 220 460 0 0 0.15 0.15 {}
