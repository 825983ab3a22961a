* Deselected rows on a phase's shared ladder, included by the row-driver, trim and sense benches.
* A deselected driver holds its line at VSS, its ST at VDD and its PDG at VDD, so its MND,
* MNDT and MPDIV are off, but their sources still load the ladder node VM and the rail VP.
* Each of the other 15 drivers of a phase is stood for by copies of those three devices,
* sized as in xschem/wldrv.sch.
.subckt wlidle VM VP VDD VSS
xmnd VSS VSS VM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmndt VDD VSS VM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmpdiv VSS VDD VP VP sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends wlidle

* the 15 deselected drivers of one phase
.subckt wlidle15 VM VP VDD VSS
x1 VM VP VDD VSS wlidle
x2 VM VP VDD VSS wlidle
x3 VM VP VDD VSS wlidle
x4 VM VP VDD VSS wlidle
x5 VM VP VDD VSS wlidle
x6 VM VP VDD VSS wlidle
x7 VM VP VDD VSS wlidle
x8 VM VP VDD VSS wlidle
x9 VM VP VDD VSS wlidle
x10 VM VP VDD VSS wlidle
x11 VM VP VDD VSS wlidle
x12 VM VP VDD VSS wlidle
x13 VM VP VDD VSS wlidle
x14 VM VP VDD VSS wlidle
x15 VM VP VDD VSS wlidle
.ends wlidle15
