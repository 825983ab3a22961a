* typed out by scripts/mkrowdec.py; needs wldrv, wlladder, rdinv, rdand2 and rdand2x from build/xschem

* 2-TO-4 PREDECODER
.subckt rd_predec A0 A1 P0 P1 P2 P3 VDD VSS
XI0 A0 A0B VDD VSS rdinv
XI1 A1 A1B VDD VSS rdinv
XP0 A0B A1B P0 VDD VSS rdand2
XP1 A0 A1B P1 VDD VSS rdand2
XP2 A0B A1 P2 VDD VSS rdand2
XP3 A0 A1 P3 VDD VSS rdand2
.ends

* ROW DECODER
.subckt rowdec ADDR0 ADDR1 ADDR2 ADDR3 WL_RW_EN WL_W_EN REF_EN READY TRIMWL0 TRIMWL1 TRIMWL2 WLRW0 WLRW1 WLRW2 WLRW3 WLRW4 WLRW5 WLRW6 WLRW7 WLRW8 WLRW9 WLRW10 WLRW11 WLRW12 WLRW13 WLRW14 WLRW15 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15 REF PB VDD VSS
XPRE0 ADDR0 ADDR1 PA0 PA1 PA2 PA3 VDD VSS rd_predec
XPRE1 ADDR2 ADDR3 PB0 PB1 PB2 PB3 VDD VSS rd_predec

* READY GATING
* Every phase enable is ANDed with ready, so an unknown input during the supply ramp raises no line.
* The enable and the address change on the same clock edge. Two inverters put the enable
* a gate behind the inverted address bits, so the old row never sees its enable.
XDRW0 WL_RW_EN RWD0 VDD VSS rdinv
XDRW1 RWD0 RWD1 VDD VSS rdinv
XDW0 WL_W_EN WD0 VDD VSS rdinv
XDW1 WD0 WD1 VDD VSS rdinv
XGRW RWD1 READY RWEN VDD VSS rdand2x
XGW WD1 READY WEN VDD VSS rdand2x
XGREF REF_EN READY REFEN VDD VSS rdand2

* TRIM DECODE, ONCE FOR THE THREE LADDERS
XTD0 TRIMWL0 TRIMWLB0 VDD VSS rdinv
XTD1 TRIMWL1 TRIMWLB1 VDD VSS rdinv
XTD2 TRIMWL2 TRIMWLB2 VDD VSS rdinv

* TRIMMED LADDERS
* Only one line of a phase is up at a time, so the 16 drivers of a phase share one ladder,
* and one rail (VP) from the ladder's current source, whose gate PB comes from wlbias.
XLRW VMRW VPRW PB TRIMWLB0 TRIMWLB1 TRIMWLB2 VDD VSS wlladder
XLW VMW VPW PB TRIMWLB0 TRIMWLB1 TRIMWLB2 VDD VSS wlladder
XLREF VMREF VPREF PB TRIMWLB0 TRIMWLB1 TRIMWLB2 VDD VSS wlladder

* WORD-LINE DRIVERS
XRW0 PA0 PB0 RWEN VMRW VPRW WLRW0 VDD VSS wldrv
XRW1 PA1 PB0 RWEN VMRW VPRW WLRW1 VDD VSS wldrv
XRW2 PA2 PB0 RWEN VMRW VPRW WLRW2 VDD VSS wldrv
XRW3 PA3 PB0 RWEN VMRW VPRW WLRW3 VDD VSS wldrv
XRW4 PA0 PB1 RWEN VMRW VPRW WLRW4 VDD VSS wldrv
XRW5 PA1 PB1 RWEN VMRW VPRW WLRW5 VDD VSS wldrv
XRW6 PA2 PB1 RWEN VMRW VPRW WLRW6 VDD VSS wldrv
XRW7 PA3 PB1 RWEN VMRW VPRW WLRW7 VDD VSS wldrv
XRW8 PA0 PB2 RWEN VMRW VPRW WLRW8 VDD VSS wldrv
XRW9 PA1 PB2 RWEN VMRW VPRW WLRW9 VDD VSS wldrv
XRW10 PA2 PB2 RWEN VMRW VPRW WLRW10 VDD VSS wldrv
XRW11 PA3 PB2 RWEN VMRW VPRW WLRW11 VDD VSS wldrv
XRW12 PA0 PB3 RWEN VMRW VPRW WLRW12 VDD VSS wldrv
XRW13 PA1 PB3 RWEN VMRW VPRW WLRW13 VDD VSS wldrv
XRW14 PA2 PB3 RWEN VMRW VPRW WLRW14 VDD VSS wldrv
XRW15 PA3 PB3 RWEN VMRW VPRW WLRW15 VDD VSS wldrv
XW0 PA0 PB0 WEN VMW VPW WLW0 VDD VSS wldrv
XW1 PA1 PB0 WEN VMW VPW WLW1 VDD VSS wldrv
XW2 PA2 PB0 WEN VMW VPW WLW2 VDD VSS wldrv
XW3 PA3 PB0 WEN VMW VPW WLW3 VDD VSS wldrv
XW4 PA0 PB1 WEN VMW VPW WLW4 VDD VSS wldrv
XW5 PA1 PB1 WEN VMW VPW WLW5 VDD VSS wldrv
XW6 PA2 PB1 WEN VMW VPW WLW6 VDD VSS wldrv
XW7 PA3 PB1 WEN VMW VPW WLW7 VDD VSS wldrv
XW8 PA0 PB2 WEN VMW VPW WLW8 VDD VSS wldrv
XW9 PA1 PB2 WEN VMW VPW WLW9 VDD VSS wldrv
XW10 PA2 PB2 WEN VMW VPW WLW10 VDD VSS wldrv
XW11 PA3 PB2 WEN VMW VPW WLW11 VDD VSS wldrv
XW12 PA0 PB3 WEN VMW VPW WLW12 VDD VSS wldrv
XW13 PA1 PB3 WEN VMW VPW WLW13 VDD VSS wldrv
XW14 PA2 PB3 WEN VMW VPW WLW14 VDD VSS wldrv
XW15 PA3 PB3 WEN VMW VPW WLW15 VDD VSS wldrv
XREF VDD VDD REFEN VMREF VPREF REF VDD VSS wldrv
.ends
