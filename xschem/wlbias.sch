v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ROW-DRIVER CURRENT BIAS} -100 -420 0 0 0.35 0.35 {layer=4}
T {Hand-written. A self-biased current reference that does not follow VDD. M1 and M2
(four times M1) run in weak inversion, so the difference of their gate-source voltages,
n kT/q ln 4, sits across the long NMOS MR, whose gate is on VR, two diode drops above VSS.
The PMOS mirror M3, M4 and M5 forces equal currents in the three branches. PB carries the
current sources of the trimmed ladders (wlladder) and of the replica driver (refdrv), so
the divider current that sets V_WL no longer follows VDD as a PMOS pull-up from VDD did.
The bias is on whenever VDD is: it draws about 1.5 uA from VDD in standby and nothing
from VDDA. Start-up, supply dependence and standby draw: benches/blk_wlbias.sp.} -100 -380 0 0 0.2 0.2 {}
C {devices/opin.sym} 1160 40 0 0 {name=p3 lab=PB}
C {devices/iopin.sym} -100 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 300 0 1 {name=p2 lab=VSS}
N -100 -200 20 -200 {lab=VDD}
N 20 -200 220 -200 {lab=VDD}
N 220 -200 420 -200 {lab=VDD}
N 420 -200 620 -200 {lab=VDD}
N 620 -200 820 -200 {lab=VDD}
N -100 300 220 300 {lab=VSS}
N 220 300 420 300 {lab=VSS}
N 420 300 620 300 {lab=VSS}
N 620 300 820 300 {lab=VSS}
N 820 300 1020 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MCD L=6 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 20 -130 20 -200 {lab=VDD}
N 20 -100 60 -100 {lab=VDD}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l1 lab=VDD}
N 20 -70 20 -40 {lab=VDD}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l2 lab=VDD}
N -20 -100 -40 -100 {lab=PB}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l3 lab=PB}
T {decoupling of PB, about 1 pF:
a phase's rail falls about 0.8 V
when its line rises, and kicks PB
through the gate-drain capacitance
of the ladder's source} -100 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 220 -130 220 -200 {lab=VDD}
N 220 -100 260 -100 {lab=VDD}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l4 lab=VDD}
N 180 -100 160 -100 {lab=PB}
N 160 -100 160 -40 {lab=PB}
N 160 -40 220 -40 {lab=PB}
N 220 -70 220 -40 {lab=PB}
N 220 -40 220 70 {lab=PB}
N 220 -40 280 -40 {lab=PB}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l5 lab=PB}
T {mirror diode, long so the
branches draw little in
standby; each ladder source
(L = 0.5) copies it about
75 times (blk_wlbias)} 230 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 420 -130 420 -200 {lab=VDD}
N 420 -100 460 -100 {lab=VDD}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l6 lab=VDD}
N 380 -100 360 -100 {lab=PB}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l7 lab=PB}
N 420 -70 420 40 {lab=NG}
N 420 40 420 70 {lab=NG}
T {mirror: M1's branch} 430 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 620 -130 620 -200 {lab=VDD}
N 620 -100 660 -100 {lab=VDD}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l8 lab=VDD}
N 580 -100 560 -100 {lab=PB}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l9 lab=PB}
N 620 -70 620 40 {lab=VR}
N 620 40 620 70 {lab=VR}
T {mirror: the start-up
sense branch} 630 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 220 100 260 100 {lab=VSS}
C {devices/lab_pin.sym} 260 100 0 1 {name=l10 lab=VSS}
N 180 100 160 100 {lab=NG}
C {devices/lab_pin.sym} 160 100 0 0 {name=l11 lab=NG}
N 220 130 220 170 {lab=NS}
N 220 170 220 210 {lab=NS}
T {four times M1: its gate-source
voltage is n kT/q ln 4 below M1's
in weak inversion} 60 140 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M1 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 420 100 460 100 {lab=VSS}
C {devices/lab_pin.sym} 460 100 0 1 {name=l12 lab=VSS}
N 380 100 360 100 {lab=NG}
N 360 100 360 40 {lab=NG}
N 360 40 420 40 {lab=NG}
N 420 130 420 300 {lab=VSS}
T {diode, wide and long enough
for weak inversion at 0.5 uA} 430 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MR L=7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 220 240 260 240 {lab=VSS}
C {devices/lab_pin.sym} 260 240 0 1 {name=l13 lab=VSS}
N 180 240 160 240 {lab=VR}
C {devices/lab_pin.sym} 160 240 0 0 {name=l14 lab=VR}
N 220 270 220 300 {lab=VSS}
T {the resistor, in triode with
its gate on VR, so no node of
the loop follows VDD; it sets
the current, about 0.5 uA} 60 270 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MD1 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 620 100 660 100 {lab=VSS}
C {devices/lab_pin.sym} 660 100 0 1 {name=l15 lab=VSS}
N 580 100 560 100 {lab=VR}
N 560 100 560 40 {lab=VR}
N 560 40 620 40 {lab=VR}
N 620 130 620 180 {lab=X}
N 620 180 620 210 {lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MD2 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 620 240 660 240 {lab=VSS}
C {devices/lab_pin.sym} 660 240 0 1 {name=l16 lab=VSS}
N 580 240 560 240 {lab=X}
N 560 240 560 180 {lab=X}
N 560 180 620 180 {lab=X}
N 620 270 620 300 {lab=VSS}
T {two diodes: VR is two gate-source
voltages, 1.15 to 1.45 V, once the
bias runs, and 0 before} 670 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MSP L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 820 -130 820 -200 {lab=VDD}
N 820 -100 860 -100 {lab=VDD}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l17 lab=VDD}
N 780 -100 760 -100 {lab=VR}
N 760 -100 760 0 {lab=VR}
N 760 0 760 100 {lab=VR}
C {devices/lab_pin.sym} 760 0 0 0 {name=l18 lab=VR}
N 780 100 760 100 {lab=VR}
N 820 -70 820 0 {lab=SU}
N 820 0 820 70 {lab=SU}
T {start-up inverter: SU is high
while VR is low, and low once
the bias runs; long PMOS, so it
draws only leakage then} 870 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MSN L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 820 100 860 100 {lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l19 lab=VSS}
N 820 130 820 300 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MSA L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1020 100 1060 100 {lab=VSS}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l20 lab=VSS}
N 980 100 960 100 {lab=SU}
N 960 100 960 0 {lab=SU}
N 960 0 820 0 {lab=SU}
N 1020 70 1020 40 {lab=PB}
N 1020 40 1160 40 {lab=PB}
N 1020 130 1020 300 {lab=VSS}
T {start-up kick: pulls PB low while
SU is high, which starts the
mirror; off once the bias runs} 1030 140 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 420 40 0 0 {name=lw1 lab=NG}
C {devices/lab_wire.sym} 620 40 0 0 {name=lw2 lab=VR}
C {devices/lab_wire.sym} 220 170 0 0 {name=lw3 lab=NS}
C {devices/lab_wire.sym} 620 180 0 0 {name=lw4 lab=X}
C {devices/lab_wire.sym} 820 0 0 0 {name=lw5 lab=SU}
