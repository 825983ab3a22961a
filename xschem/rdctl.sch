v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -140 0 0 0 {name=p1 lab=SENSE_EN}
C {devices/ipin.sym} -140 1130 0 0 {name=p2 lab=SAE}
C {devices/ipin.sym} 620 360 0 0 {name=p3 lab=WRITE_EN}
C {devices/opin.sym} 1160 560 0 0 {name=p4 lab=LOFF}
C {devices/opin.sym} 470 560 0 0 {name=p5 lab=BST}
C {devices/opin.sym} 2220 1130 0 0 {name=p6 lab=PRE}
C {devices/opin.sym} 2000 990 0 0 {name=p7 lab=PREB}
C {devices/opin.sym} 1460 1030 0 0 {name=p8 lab=SAED}
C {devices/iopin.sym} -140 -150 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -140 150 0 1 {name=p10 lab=VSS}
N -140 -150 20 -150 {lab=VDD}
N 20 -150 220 -150 {lab=VDD}
N 220 -150 420 -150 {lab=VDD}
N 420 -150 620 -150 {lab=VDD}
N 620 -150 820 -150 {lab=VDD}
N 820 -150 1020 -150 {lab=VDD}
N 1020 -150 1220 -150 {lab=VDD}
N 1220 -150 1420 -150 {lab=VDD}
N 1420 -150 1440 -150 {lab=VDD}
N -140 150 20 150 {lab=VSS}
N 20 150 220 150 {lab=VSS}
N 220 150 420 150 {lab=VSS}
N 420 150 620 150 {lab=VSS}
N 620 150 820 150 {lab=VSS}
N 820 150 1020 150 {lab=VSS}
N 1020 150 1220 150 {lab=VSS}
N 1220 150 1420 150 {lab=VSS}
N 1420 150 1440 150 {lab=VSS}
N 20 -100 20 -150 {lab=VDD}
N 20 100 20 150 {lab=VSS}
N 20 -70 20 -100 {lab=VDD}
N 20 70 20 100 {lab=VSS}
N -20 -70 -40 -70 {lab=SENSE_EN}
N -40 -70 -40 0 {lab=SENSE_EN}
N -40 0 -40 70 {lab=SENSE_EN}
N -40 70 -20 70 {lab=SENSE_EN}
N 20 -40 20 0 {lab=D1}
N 20 0 20 40 {lab=D1}
N -140 0 -40 0 {lab=SENSE_EN}
N 220 -100 220 -150 {lab=VDD}
N 220 100 220 150 {lab=VSS}
N 220 -70 220 -100 {lab=VDD}
N 220 70 220 100 {lab=VSS}
N 180 -70 160 -70 {lab=D1}
N 160 -70 160 0 {lab=D1}
N 160 0 160 70 {lab=D1}
N 160 70 180 70 {lab=D1}
N 220 -40 220 0 {lab=D2}
N 220 0 220 40 {lab=D2}
N 20 0 120 0 {lab=D1}
N 120 0 160 0 {lab=D1}
N 420 -100 420 -150 {lab=VDD}
N 420 100 420 150 {lab=VSS}
N 420 -70 420 -100 {lab=VDD}
N 420 70 420 100 {lab=VSS}
N 380 -70 360 -70 {lab=D2}
N 360 -70 360 0 {lab=D2}
N 360 0 360 70 {lab=D2}
N 360 70 380 70 {lab=D2}
N 420 -40 420 0 {lab=D3}
N 420 0 420 40 {lab=D3}
N 220 0 320 0 {lab=D2}
N 320 0 360 0 {lab=D2}
N 620 -100 620 -150 {lab=VDD}
N 620 100 620 150 {lab=VSS}
N 620 -70 620 -100 {lab=VDD}
N 620 70 620 100 {lab=VSS}
N 580 -70 560 -70 {lab=D3}
N 560 -70 560 0 {lab=D3}
N 560 0 560 70 {lab=D3}
N 560 70 580 70 {lab=D3}
N 620 -40 620 0 {lab=D4}
N 620 0 620 40 {lab=D4}
N 420 0 520 0 {lab=D3}
N 520 0 560 0 {lab=D3}
N 820 -100 820 -150 {lab=VDD}
N 820 100 820 150 {lab=VSS}
N 820 -70 820 -100 {lab=VDD}
N 820 70 820 100 {lab=VSS}
N 780 -70 760 -70 {lab=D4}
N 760 -70 760 0 {lab=D4}
N 760 0 760 70 {lab=D4}
N 760 70 780 70 {lab=D4}
N 820 -40 820 0 {lab=D5}
N 820 0 820 40 {lab=D5}
N 620 0 720 0 {lab=D4}
N 720 0 760 0 {lab=D4}
N 1020 -100 1020 -150 {lab=VDD}
N 1020 100 1020 150 {lab=VSS}
N 1020 -70 1020 -100 {lab=VDD}
N 1020 70 1020 100 {lab=VSS}
N 980 -70 960 -70 {lab=D5}
N 960 -70 960 0 {lab=D5}
N 960 0 960 70 {lab=D5}
N 960 70 980 70 {lab=D5}
N 1020 -40 1020 0 {lab=D6}
N 1020 0 1020 40 {lab=D6}
N 820 0 920 0 {lab=D5}
N 920 0 960 0 {lab=D5}
N 1220 -100 1220 -150 {lab=VDD}
N 1220 100 1220 150 {lab=VSS}
N 1220 -70 1220 -100 {lab=VDD}
N 1220 70 1220 100 {lab=VSS}
N 1180 -70 1160 -70 {lab=D6}
N 1160 -70 1160 0 {lab=D6}
N 1160 0 1160 70 {lab=D6}
N 1160 70 1180 70 {lab=D6}
N 1220 -40 1220 0 {lab=D7}
N 1220 0 1220 40 {lab=D7}
N 1020 0 1120 0 {lab=D6}
N 1120 0 1160 0 {lab=D6}
N 1420 -100 1420 -150 {lab=VDD}
N 1420 100 1420 150 {lab=VSS}
N 1420 -70 1420 -100 {lab=VDD}
N 1420 70 1420 100 {lab=VSS}
N 1380 -70 1360 -70 {lab=D7}
N 1360 -70 1360 0 {lab=D7}
N 1360 0 1360 70 {lab=D7}
N 1360 70 1380 70 {lab=D7}
N 1420 -40 1420 0 {lab=D8}
N 1420 0 1420 40 {lab=D8}
N 1220 0 1320 0 {lab=D7}
N 1320 0 1360 0 {lab=D7}
N 1420 0 1480 0 {lab=D8}
N -140 300 20 300 {lab=VDD}
N 20 300 240 300 {lab=VDD}
N 240 300 780 300 {lab=VDD}
N 780 300 1080 300 {lab=VDD}
N 1080 300 1100 300 {lab=VDD}
N -140 730 20 730 {lab=VSS}
N 20 730 240 730 {lab=VSS}
N 240 730 400 730 {lab=VSS}
N 400 730 780 730 {lab=VSS}
N 780 730 940 730 {lab=VSS}
N 940 730 1080 730 {lab=VSS}
N 1080 730 1100 730 {lab=VSS}
N -40 560 -100 560 {lab=SENSE_EN}
N 20 460 20 300 {lab=VDD}
N 20 660 20 730 {lab=VSS}
N 20 490 20 460 {lab=VDD}
N 20 630 20 660 {lab=VSS}
N -20 490 -40 490 {lab=SENSE_EN}
N -40 490 -40 560 {lab=SENSE_EN}
N -40 560 -40 630 {lab=SENSE_EN}
N -40 630 -20 630 {lab=SENSE_EN}
N 20 520 20 560 {lab=SENB}
N 20 560 20 600 {lab=SENB}
N 240 330 240 300 {lab=VDD}
N 240 360 240 330 {lab=VDD}
N 240 480 330 480 {lab=VDD}
N 240 390 240 420 {lab=BX}
N 240 420 240 450 {lab=BX}
N 240 510 240 560 {lab=BST}
N 240 560 240 600 {lab=BST}
N 400 600 400 560 {lab=BST}
N 240 560 400 560 {lab=BST}
N 240 660 240 730 {lab=VSS}
N 240 630 240 660 {lab=VSS}
N 400 660 400 730 {lab=VSS}
N 400 630 400 660 {lab=VSS}
N 200 360 160 360 {lab=SENB}
N 160 360 160 560 {lab=SENB}
N 160 560 160 630 {lab=SENB}
N 160 630 200 630 {lab=SENB}
N 200 480 180 480 {lab=D2}
N 180 480 180 690 {lab=D2}
N 180 690 340 690 {lab=D2}
N 340 690 340 630 {lab=D2}
N 340 630 360 630 {lab=D2}
N 20 560 100 560 {lab=SENB}
N 100 560 160 560 {lab=SENB}
N 180 690 140 690 {lab=D2}
N 400 560 470 560 {lab=BST}
N 780 330 780 300 {lab=VDD}
N 780 360 780 330 {lab=VDD}
N 780 480 870 480 {lab=VDD}
N 780 390 780 420 {lab=LX}
N 780 420 780 450 {lab=LX}
N 780 510 780 560 {lab=LN}
N 780 560 780 600 {lab=LN}
N 940 600 940 560 {lab=LN}
N 780 560 940 560 {lab=LN}
N 780 660 780 730 {lab=VSS}
N 780 630 780 660 {lab=VSS}
N 940 660 940 730 {lab=VSS}
N 940 630 940 660 {lab=VSS}
N 740 360 700 360 {lab=WRITE_EN}
N 700 360 700 630 {lab=WRITE_EN}
N 700 630 740 630 {lab=WRITE_EN}
N 740 480 720 480 {lab=D4}
N 720 480 720 690 {lab=D4}
N 720 690 880 690 {lab=D4}
N 880 690 880 630 {lab=D4}
N 880 630 900 630 {lab=D4}
N 620 360 700 360 {lab=WRITE_EN}
N 720 690 680 690 {lab=D4}
N 1080 460 1080 300 {lab=VDD}
N 1080 660 1080 730 {lab=VSS}
N 1080 490 1080 460 {lab=VDD}
N 1080 630 1080 660 {lab=VSS}
N 1040 490 1020 490 {lab=LN}
N 1020 490 1020 560 {lab=LN}
N 1020 560 1020 630 {lab=LN}
N 1020 630 1040 630 {lab=LN}
N 1080 520 1080 560 {lab=LOFF}
N 1080 560 1080 600 {lab=LOFF}
N 940 560 1000 560 {lab=LN}
N 1000 560 1020 560 {lab=LN}
N 1080 560 1160 560 {lab=LOFF}
N -140 980 20 980 {lab=VDD}
N 20 980 240 980 {lab=VDD}
N 240 980 460 980 {lab=VDD}
N 460 980 680 980 {lab=VDD}
N 680 980 900 980 {lab=VDD}
N 900 980 1120 980 {lab=VDD}
N 1120 980 1400 980 {lab=VDD}
N 1400 980 1400 870 {lab=VDD}
N 1400 870 1600 870 {lab=VDD}
N 1600 870 1900 870 {lab=VDD}
N 1900 870 2140 870 {lab=VDD}
N -140 1300 20 1300 {lab=VSS}
N 20 1300 240 1300 {lab=VSS}
N 240 1300 460 1300 {lab=VSS}
N 460 1300 680 1300 {lab=VSS}
N 680 1300 900 1300 {lab=VSS}
N 900 1300 1120 1300 {lab=VSS}
N 1120 1300 1600 1300 {lab=VSS}
N 1600 1300 1760 1300 {lab=VSS}
N 1760 1300 1900 1300 {lab=VSS}
N 1900 1300 2140 1300 {lab=VSS}
N 20 1030 20 980 {lab=VDD}
N 20 1230 20 1300 {lab=VSS}
N 20 1060 20 1030 {lab=VDD}
N 20 1200 20 1230 {lab=VSS}
N -20 1060 -40 1060 {lab=SAE}
N -40 1060 -40 1130 {lab=SAE}
N -40 1130 -40 1200 {lab=SAE}
N -40 1200 -20 1200 {lab=SAE}
N 20 1090 20 1130 {lab=S1}
N 20 1130 20 1170 {lab=S1}
N -140 1130 -40 1130 {lab=SAE}
N 240 1030 240 980 {lab=VDD}
N 240 1230 240 1300 {lab=VSS}
N 240 1060 240 1030 {lab=VDD}
N 240 1200 240 1230 {lab=VSS}
N 200 1060 180 1060 {lab=S1}
N 180 1060 180 1130 {lab=S1}
N 180 1130 180 1200 {lab=S1}
N 180 1200 200 1200 {lab=S1}
N 240 1090 240 1130 {lab=S2}
N 240 1130 240 1170 {lab=S2}
N 20 1130 140 1130 {lab=S1}
N 140 1130 180 1130 {lab=S1}
N 460 1030 460 980 {lab=VDD}
N 460 1230 460 1300 {lab=VSS}
N 460 1060 460 1030 {lab=VDD}
N 460 1200 460 1230 {lab=VSS}
N 420 1060 400 1060 {lab=S2}
N 400 1060 400 1130 {lab=S2}
N 400 1130 400 1200 {lab=S2}
N 400 1200 420 1200 {lab=S2}
N 460 1090 460 1130 {lab=S3}
N 460 1130 460 1170 {lab=S3}
N 240 1130 360 1130 {lab=S2}
N 360 1130 400 1130 {lab=S2}
N 680 1030 680 980 {lab=VDD}
N 680 1230 680 1300 {lab=VSS}
N 680 1060 680 1030 {lab=VDD}
N 680 1200 680 1230 {lab=VSS}
N 640 1060 620 1060 {lab=S3}
N 620 1060 620 1130 {lab=S3}
N 620 1130 620 1200 {lab=S3}
N 620 1200 640 1200 {lab=S3}
N 680 1090 680 1130 {lab=S4}
N 680 1130 680 1170 {lab=S4}
N 460 1130 580 1130 {lab=S3}
N 580 1130 620 1130 {lab=S3}
N 900 1030 900 980 {lab=VDD}
N 900 1230 900 1300 {lab=VSS}
N 900 1060 900 1030 {lab=VDD}
N 900 1200 900 1230 {lab=VSS}
N 860 1060 840 1060 {lab=S4}
N 840 1060 840 1130 {lab=S4}
N 840 1130 840 1200 {lab=S4}
N 840 1200 860 1200 {lab=S4}
N 900 1090 900 1130 {lab=S5}
N 900 1130 900 1170 {lab=S5}
N 680 1130 800 1130 {lab=S4}
N 800 1130 840 1130 {lab=S4}
N 1120 1030 1120 980 {lab=VDD}
N 1120 1230 1120 1300 {lab=VSS}
N 1120 1060 1120 1030 {lab=VDD}
N 1120 1200 1120 1230 {lab=VSS}
N 1080 1060 1060 1060 {lab=S5}
N 1060 1060 1060 1130 {lab=S5}
N 1060 1130 1060 1200 {lab=S5}
N 1060 1200 1080 1200 {lab=S5}
N 1120 1090 1120 1130 {lab=SAED}
N 1120 1130 1120 1170 {lab=SAED}
N 900 1130 1020 1130 {lab=S5}
N 1020 1130 1060 1130 {lab=S5}
N 1600 900 1600 870 {lab=VDD}
N 1600 930 1600 900 {lab=VDD}
N 1600 1050 1690 1050 {lab=VDD}
N 1600 960 1600 990 {lab=QX}
N 1600 990 1600 1020 {lab=QX}
N 1600 1080 1600 1130 {lab=QN}
N 1600 1130 1600 1170 {lab=QN}
N 1760 1170 1760 1130 {lab=QN}
N 1600 1130 1760 1130 {lab=QN}
N 1600 1230 1600 1300 {lab=VSS}
N 1600 1200 1600 1230 {lab=VSS}
N 1760 1230 1760 1300 {lab=VSS}
N 1760 1200 1760 1230 {lab=VSS}
N 1560 930 1520 930 {lab=D8}
N 1520 930 1520 1200 {lab=D8}
N 1520 1200 1560 1200 {lab=D8}
N 1560 1050 1540 1050 {lab=SAED}
N 1540 1050 1540 1260 {lab=SAED}
N 1540 1260 1700 1260 {lab=SAED}
N 1700 1260 1700 1200 {lab=SAED}
N 1700 1200 1720 1200 {lab=SAED}
N 1520 930 1480 930 {lab=D8}
N 1120 1130 1460 1130 {lab=SAED}
N 1460 1130 1460 1260 {lab=SAED}
N 1460 1260 1540 1260 {lab=SAED}
N 1460 1130 1460 1030 {lab=SAED}
N 1900 1030 1900 870 {lab=VDD}
N 1900 1230 1900 1300 {lab=VSS}
N 1900 1060 1900 1030 {lab=VDD}
N 1900 1200 1900 1230 {lab=VSS}
N 1860 1060 1840 1060 {lab=QN}
N 1840 1060 1840 1130 {lab=QN}
N 1840 1130 1840 1200 {lab=QN}
N 1840 1200 1860 1200 {lab=QN}
N 1900 1090 1900 1130 {lab=PREB}
N 1900 1130 1900 1170 {lab=PREB}
N 1760 1130 1820 1130 {lab=QN}
N 1820 1130 1840 1130 {lab=QN}
N 2140 1030 2140 870 {lab=VDD}
N 2140 1230 2140 1300 {lab=VSS}
N 2140 1060 2140 1030 {lab=VDD}
N 2140 1200 2140 1230 {lab=VSS}
N 2100 1060 2080 1060 {lab=PREB}
N 2080 1060 2080 1130 {lab=PREB}
N 2080 1130 2080 1200 {lab=PREB}
N 2080 1200 2100 1200 {lab=PREB}
N 2140 1090 2140 1130 {lab=PRE}
N 2140 1130 2140 1170 {lab=PRE}
N 1900 1130 2000 1130 {lab=PREB}
N 2000 1130 2080 1130 {lab=PREB}
N 1900 1130 2000 1130 {lab=PREB}
N 2000 1130 2000 990 {lab=PREB}
N 2140 1130 2220 1130 {lab=PRE}
T {SENSE_EN DELAY LINE} -140 -220 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=MD1P L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=MD1N L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage, long channel} 30 -42 0 0 0.15 0.15 {}
T {delay stage} 30 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 120 0 0 0 {name=lw_D1_120_0 lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -70 0 0 {name=MD2P L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 70 0 0 {name=MD2N L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 230 -42 0 0 0.15 0.15 {}
T {delay stage} 230 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 320 0 0 0 {name=lw_D2_320_0 lab=D2}
C {sky130_fd_pr/pfet_01v8.sym} 400 -70 0 0 {name=MD3P L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 400 70 0 0 {name=MD3N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 430 -42 0 0 0.15 0.15 {}
T {delay stage} 430 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 520 0 0 0 {name=lw_D3_520_0 lab=D3}
C {sky130_fd_pr/pfet_01v8.sym} 600 -70 0 0 {name=MD4P L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 600 70 0 0 {name=MD4N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 630 -42 0 0 0.15 0.15 {}
T {delay stage} 630 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 720 0 0 0 {name=lw_D4_720_0 lab=D4}
C {sky130_fd_pr/pfet_01v8.sym} 800 -70 0 0 {name=MD5P L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 800 70 0 0 {name=MD5N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 830 -42 0 0 0.15 0.15 {}
T {delay stage} 830 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 920 0 0 0 {name=lw_D5_920_0 lab=D5}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -70 0 0 {name=MD6P L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 70 0 0 {name=MD6N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 1030 -42 0 0 0.15 0.15 {}
T {delay stage} 1030 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1120 0 0 0 {name=lw_D6_1120_0 lab=D6}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -70 0 0 {name=MD7P L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 70 0 0 {name=MD7N L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 1230 -42 0 0 0.15 0.15 {}
T {delay stage} 1230 98 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1320 0 0 0 {name=lw_D7_1320_0 lab=D7}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -70 0 0 {name=MD8P L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 70 0 0 {name=MD8N L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 1430 -42 0 0 0.15 0.15 {}
T {delay stage} 1430 98 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l1 lab=D8}
C {devices/lab_pin.sym} -140 300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -140 730 0 0 {name=l3 lab=VSS}
T {START PULSE, SENSE_EN HIGH AND D2 STILL LOW} -140 230 0 0 0.35 0.35 {layer=4}
C {devices/lab_pin.sym} -100 560 0 0 {name=l4 lab=SENSE_EN}
C {sky130_fd_pr/pfet_01v8.sym} 0 490 0 0 {name=MI0P L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 630 0 0 {name=MI0N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {fast inverse of sense_en
for the start pulse} 30 518 0 0 0.15 0.15 {}
T {fast inverse} 30 658 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 100 560 0 0 {name=lw_SENB_100_560 lab=SENB}
C {sky130_fd_pr/pfet_01v8.sym} 220 360 0 0 {name=MB1 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 480 0 0 {name=MB2 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 220 630 0 0 {name=MB3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 380 630 0 0 {name=MB4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 330 480 0 1 {name=l5 lab=VDD}
C {devices/lab_wire.sym} 240 420 0 0 {name=lw_BX lab=BX}
T {NOR pull-up, series pair,
wide for a short pulse
into 33 gates} 250 388 0 0 0.15 0.15 {}
T {same as MB1} 250 508 0 0 0.15 0.15 {}
T {NOR pull-down} 250 658 0 0 0.15 0.15 {}
T {NOR pull-down} 410 658 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 140 690 0 0 {name=l6 lab=D2}
T {HOLDER RELEASE: WRITE_EN OR SENSE_EN
DELAYED BY FOUR STAGES} 560 200 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 760 360 0 0 {name=ML1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 760 480 0 0 {name=ML2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 760 630 0 0 {name=ML3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 920 630 0 0 {name=ML4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 870 480 0 1 {name=l7 lab=VDD}
C {devices/lab_wire.sym} 780 420 0 0 {name=lw_LX lab=LX}
T {NOR pull-up} 790 388 0 0 0.15 0.15 {}
T {NOR pull-up} 790 508 0 0 0.15 0.15 {}
T {NOR pull-down} 790 658 0 0 0.15 0.15 {}
T {NOR pull-down} 950 658 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 690 0 0 {name=l8 lab=D4}
C {sky130_fd_pr/pfet_01v8.sym} 1060 490 0 0 {name=ML5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1060 630 0 0 {name=ML6 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {drives 32 holder gates} 1090 518 0 0 0.15 0.15 {}
T {drives 32 holder gates} 1090 658 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1000 560 0 0 {name=lw_LN_1000_560 lab=LN}
C {devices/lab_pin.sym} -140 980 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -140 1300 0 0 {name=l10 lab=VSS}
T {STROBE DELAY} -140 870 0 0 0.35 0.35 {layer=4}
T {The strobe follows sae by about 1.5 ns, so the integration
spans the word-line fall and its recovery.} -140 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=MS1P L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MS1N L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage, long channel} 30 1088 0 0 0.15 0.15 {}
T {delay stage} 30 1228 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 140 1130 0 0 {name=lw_S1_140_1130 lab=S1}
C {sky130_fd_pr/pfet_01v8.sym} 220 1060 0 0 {name=MS2P L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 220 1200 0 0 {name=MS2N L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 250 1088 0 0 0.15 0.15 {}
T {delay stage} 250 1228 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 360 1130 0 0 {name=lw_S2_360_1130 lab=S2}
C {sky130_fd_pr/pfet_01v8.sym} 440 1060 0 0 {name=MS3P L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 1200 0 0 {name=MS3N L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {delay stage} 470 1088 0 0 0.15 0.15 {}
T {delay stage} 470 1228 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 580 1130 0 0 {name=lw_S3_580_1130 lab=S3}
C {sky130_fd_pr/pfet_01v8.sym} 660 1060 0 0 {name=MS4P L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 660 1200 0 0 {name=MS4N L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {strobe buffer} 690 1088 0 0 0.15 0.15 {}
T {strobe buffer} 690 1228 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 800 1130 0 0 {name=lw_S4_800_1130 lab=S4}
C {sky130_fd_pr/pfet_01v8.sym} 880 1060 0 0 {name=MS5P L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MS5N L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {strobe buffer, fanout about 3} 910 1088 0 0 0.15 0.15 {}
T {strobe buffer} 910 1228 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1020 1130 0 0 {name=lw_S5_1020_1130 lab=S5}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1060 0 0 {name=MS6P L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=MS6N L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {drives the 16 latch strobes} 1130 1228 0 0 0.15 0.15 {}
T {drives the 16 latch strobes, about 120 fF,
with an edge near 100 ps. A slow edge let
the footer pull both latch nodes down
before the pairs regenerated.} 1130 984 0 0 0.15 0.15 {}
T {PRECHARGE RELEASE: SENSE_EN DELAYED BY
EIGHT STAGES, HELD THROUGH THE STROBE} 1380 770 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1580 930 0 0 {name=MQ1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1050 0 0 {name=MQ2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1200 0 0 {name=MQ3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1200 0 0 {name=MQ4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1690 1050 0 1 {name=l11 lab=VDD}
C {devices/lab_wire.sym} 1600 990 0 0 {name=lw_QX lab=QX}
T {NOR pull-up} 1610 958 0 0 0.15 0.15 {}
T {NOR pull-up} 1610 1078 0 0 0.15 0.15 {}
T {NOR pull-down} 1610 1228 0 0 0.15 0.15 {}
T {NOR pull-down} 1770 1228 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 930 0 0 {name=l12 lab=D8}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1060 0 0 {name=MQ5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1200 0 0 {name=MQ6 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {drives 16 equaliser gates
and the true precharge} 1910 1088 0 0 0.15 0.15 {}
T {drives 16 equaliser gates
and the true precharge} 1910 1228 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1820 1130 0 0 {name=lw_QN_1820_1130 lab=QN}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1060 0 0 {name=MQ7 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1200 0 0 {name=MQ8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {true precharge for the
32 NMOS followers} 2150 1088 0 0 0.15 0.15 {}
T {true precharge} 2150 1228 0 0 0.15 0.15 {}
