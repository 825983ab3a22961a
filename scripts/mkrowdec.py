#!/usr/bin/env python3
"""Types out spice/rowdec.sp: predecoders, ready gating and the 33 word-line drivers."""
import sys
from pathlib import Path


def mos(name, kind, drain, gate, source, width, length, reason):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    bulk = "VSS" if kind == "n" else "VDD"
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 3)
    return (f"X{name} {drain} {gate} {source} {bulk} {model} L={length:g} W={width:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} $ {reason}")


def gates():
    return [
        "* GATES",
        ".subckt rd_inv A Y VDD VSS",
        mos("MP", "p", "Y", "A", "VDD", 0.84, 0.15, "minimum inverter, PMOS twice the NMOS"),
        mos("MN", "n", "Y", "A", "VSS", 0.42, 0.15, "minimum inverter"),
        ".ends",
        ".subckt rd_and2 A B Y VDD VSS",
        mos("MPA", "p", "YB", "A", "VDD", 0.84, 0.15, "NAND pull-up"),
        mos("MPB", "p", "YB", "B", "VDD", 0.84, 0.15, "NAND pull-up"),
        mos("MNA", "n", "YB", "A", "NS", 0.84, 0.15, "series pair, twice the inverter NMOS"),
        mos("MNB", "n", "NS", "B", "VSS", 0.84, 0.15, "series pair"),
        mos("MPO", "p", "Y", "YB", "VDD", 3.36, 0.15, "drives eight or more NAND inputs of the row drivers"),
        mos("MNO", "n", "Y", "YB", "VSS", 1.68, 0.15, "drives eight or more NAND inputs"),
        ".ends",
        ".subckt rd_and2x A B Y VDD VSS",
        mos("MPA", "p", "YB", "A", "VDD", 1.68, 0.15, "NAND pull-up, sized for the wide output stage"),
        mos("MPB", "p", "YB", "B", "VDD", 1.68, 0.15, "NAND pull-up"),
        mos("MNA", "n", "YB", "A", "NS", 1.68, 0.15, "series pair"),
        mos("MNB", "n", "NS", "B", "VSS", 1.68, 0.15, "series pair"),
        mos("MPO", "p", "Y", "YB", "VDD", 8, 0.15, "phase enable into 16 row drivers, about 30 fF"),
        mos("MNO", "n", "Y", "YB", "VSS", 4, 0.15, "phase enable into 16 row drivers"),
        ".ends",
        "",
        "* 2-TO-4 PREDECODER",
        ".subckt rd_predec A0 A1 P0 P1 P2 P3 VDD VSS",
        "XI0 A0 A0B VDD VSS rd_inv",
        "XI1 A1 A1B VDD VSS rd_inv",
        "XP0 A0B A1B P0 VDD VSS rd_and2",
        "XP1 A0 A1B P1 VDD VSS rd_and2",
        "XP2 A0B A1 P2 VDD VSS rd_and2",
        "XP3 A0 A1 P3 VDD VSS rd_and2",
        ".ends",
    ]


def rowdec():
    ports = (["ADDR0", "ADDR1", "ADDR2", "ADDR3", "WL_RW_EN", "WL_W_EN", "REF_EN", "READY",
              "TRIMWL0", "TRIMWL1", "TRIMWL2"]
             + [f"WLRW{row}" for row in range(16)] + [f"WLW{row}" for row in range(16)]
             + ["REF", "VDD", "VSS"])
    lines = ["* ROW DECODER", f".subckt rowdec {' '.join(ports)}",
             "XPRE0 ADDR0 ADDR1 PA0 PA1 PA2 PA3 VDD VSS rd_predec",
             "XPRE1 ADDR2 ADDR3 PB0 PB1 PB2 PB3 VDD VSS rd_predec",
             "",
             "* READY GATING",
             "* Every phase enable is ANDed with ready, so an unknown input during the supply ramp raises no line.",
             "XGRW WL_RW_EN READY RWEN VDD VSS rd_and2x",
             "XGW WL_W_EN READY WEN VDD VSS rd_and2x",
             "XGREF REF_EN READY REFEN VDD VSS rd_and2",
             "",
             "* TRIM DECODE, ONCE FOR ALL 32 ROW DRIVERS",
             "XTD0 TRIMWL0 TRIMWLB0 VDD VSS rd_inv",
             "XTD1 TRIMWL1 TRIMWLB1 VDD VSS rd_inv",
             "XTD2 TRIMWL2 TRIMWLB2 VDD VSS rd_inv",
             "",
             "* WORD-LINE DRIVERS"]
    trim = "TRIMWLB0 TRIMWLB1 TRIMWLB2"
    for row in range(16):
        select = f"PA{row % 4} PB{row // 4}"
        lines.append(f"XRW{row} {select} RWEN {trim} WLRW{row} VDD VSS wldrv")
    for row in range(16):
        select = f"PA{row % 4} PB{row // 4}"
        lines.append(f"XW{row} {select} WEN {trim} WLW{row} VDD VSS wldrv")
    lines.append(f"XREF VDD VDD REFEN {trim} REF VDD VSS wldrv")
    lines.append(".ends")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: mkrowdec.py OUT.sp")
    text = ["* typed out by scripts/mkrowdec.py; needs wldrv from build/xschem/wldrv.spice", ""]
    text += gates() + [""] + rowdec()
    Path(argv[1]).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv)
