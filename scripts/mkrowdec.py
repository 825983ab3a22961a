#!/usr/bin/env python3
"""Types out spice/rowdec.sp: predecoders, ready gating, trim decode, the three trimmed ladders with their rail sources and the 33 word-line drivers."""
import sys
from pathlib import Path


def predecoder():
    return [
        "* 2-TO-4 PREDECODER",
        ".subckt rd_predec A0 A1 P0 P1 P2 P3 VDD VSS",
        "XI0 A0 A0B VDD VSS rdinv",
        "XI1 A1 A1B VDD VSS rdinv",
        "XP0 A0B A1B P0 VDD VSS rdand2",
        "XP1 A0 A1B P1 VDD VSS rdand2",
        "XP2 A0B A1 P2 VDD VSS rdand2",
        "XP3 A0 A1 P3 VDD VSS rdand2",
        ".ends",
    ]


def rowdec():
    ports = (["ADDR0", "ADDR1", "ADDR2", "ADDR3", "WL_RW_EN", "WL_W_EN", "REF_EN", "READY",
              "TRIMWL0", "TRIMWL1", "TRIMWL2"]
             + [f"WLRW{row}" for row in range(16)] + [f"WLW{row}" for row in range(16)]
             + ["REF", "PB", "VDD", "VSS"])
    trim = "TRIMWLB0 TRIMWLB1 TRIMWLB2"
    lines = ["* ROW DECODER", f".subckt rowdec {' '.join(ports)}",
             "XPRE0 ADDR0 ADDR1 PA0 PA1 PA2 PA3 VDD VSS rd_predec",
             "XPRE1 ADDR2 ADDR3 PB0 PB1 PB2 PB3 VDD VSS rd_predec",
             "",
             "* READY GATING",
             "* Every phase enable is ANDed with ready, so an unknown input during the supply ramp raises no line.",
             "* The enable and the address change on the same clock edge. Two inverters put the enable",
             "* a gate behind the inverted address bits, so the old row never sees its enable.",
             "XDRW0 WL_RW_EN RWD0 VDD VSS rdinv",
             "XDRW1 RWD0 RWD1 VDD VSS rdinv",
             "XDW0 WL_W_EN WD0 VDD VSS rdinv",
             "XDW1 WD0 WD1 VDD VSS rdinv",
             "XGRW RWD1 READY RWEN VDD VSS rdand2x",
             "XGW WD1 READY WEN VDD VSS rdand2x",
             "XGREF REF_EN READY REFEN VDD VSS rdand2",
             "",
             "* TRIM DECODE, ONCE FOR THE THREE LADDERS",
             "XTD0 TRIMWL0 TRIMWLB0 VDD VSS rdinv",
             "XTD1 TRIMWL1 TRIMWLB1 VDD VSS rdinv",
             "XTD2 TRIMWL2 TRIMWLB2 VDD VSS rdinv",
             "",
             "* TRIMMED LADDERS",
             "* Only one line of a phase is up at a time, so the 16 drivers of a phase share one ladder,",
             "* and one rail (VP) from the ladder's current source, whose gate PB comes from wlbias.",
             f"XLRW VMRW VPRW PB {trim} VDD VSS wlladder",
             f"XLW VMW VPW PB {trim} VDD VSS wlladder",
             f"XLREF VMREF VPREF PB {trim} VDD VSS wlladder",
             "",
             "* WORD-LINE DRIVERS"]
    for row in range(16):
        select = f"PA{row % 4} PB{row // 4}"
        lines.append(f"XRW{row} {select} RWEN VMRW VPRW WLRW{row} VDD VSS wldrv")
    for row in range(16):
        select = f"PA{row % 4} PB{row // 4}"
        lines.append(f"XW{row} {select} WEN VMW VPW WLW{row} VDD VSS wldrv")
    lines.append("XREF VDD VDD REFEN VMREF VPREF REF VDD VSS wldrv")
    lines.append(".ends")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: mkrowdec.py OUT.sp")
    text = ["* typed out by scripts/mkrowdec.py; needs wldrv, wlladder, rdinv, rdand2 and rdand2x from build/xschem", ""]
    text += predecoder() + [""] + rowdec()
    Path(argv[1]).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv)
