#!/usr/bin/env python3
"""Types out the regular SPICE levels spice/slice.sp and spice/citram4.sp."""
import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16

# Estimated wire loads (no layout yet). Word lines, REF and REFSET run on met3,
# 0.5 um wide, across a 4 um slice pitch: 8 squares at 47 mohm/sq and about
# 0.1 fF/um of wire. Bit lines run on met2, 0.14 um wide, over a 2.6 um cell
# pitch: 19 squares at 125 mohm/sq.
ROW_SEGMENT_OHM = 0.38
ROW_SEGMENT_FF = 0.4
COLUMN_SEGMENT_OHM = 2.3
COLUMN_SEGMENT_FF = 0.3

HEADER = "* typed out by scripts/mknet.py; edit the script, not this file\n"


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


def slice_netlist():
    ports = (["BL", "BLB"] + bus("WLRW", ROWS) + bus("WLW", ROWS)
             + ["REF", "REFSET", "SENSE_EN", "LOFF", "BST", "PRE", "PREB", "SAED", "SBP", "SBN", "DOUT", "VDD", "VDDA", "VSS"])
    lines = [HEADER, f".subckt slice {' '.join(ports)}"]

    lines.append("* BIT LINES, ONE SEGMENT A CELL; ROW 0 SITS NEXT TO THE SENSE AMPLIFIERS")
    for row in range(ROWS + 1):
        below_bl = "BL" if row == 0 else f"bl{row - 1}"
        below_blb = "BLB" if row == 0 else f"blb{row - 1}"
        lines.append(f"rbl{row} {below_bl} bl{row} {COLUMN_SEGMENT_OHM}")
        lines.append(f"rblb{row} {below_blb} blb{row} {COLUMN_SEGMENT_OHM}")
        lines.append(f"cbl{row} bl{row} VSS {COLUMN_SEGMENT_FF}f")
        lines.append(f"cblb{row} blb{row} VSS {COLUMN_SEGMENT_FF}f")

    lines.append("* CELLS")
    for row in range(ROWS):
        lines.append(f"xcell{row} bl{row} blb{row} WLRW{row} WLW{row} VDDA VSS cell4t")
    lines.append("* REFERENCE CELL AT THE FAR END")
    lines.append(f"xref bl{ROWS} blb{ROWS} REF REFSET VDDA VSS refcell")

    lines.append("* READ PATH")
    lines.append("xbias BL BLB XL XR XL XR SBP SBN SENSE_EN LOFF BST VDDA VSS blbias")
    lines.append("xcsa XL XR CSO CSOB PRE PREB VDD VDDA VSS csa")
    lines.append("xvsa CSO CSOB SAED DOUT VDD VSS vsa")
    lines.append(".ends slice")
    return "\n".join(lines) + "\n"


def top_netlist():
    ports = (["VDD", "VDDA", "VSS"] + bus("ADDR", 4) + bus("DIN", COLUMNS) + bus("DOUT", COLUMNS)
             + ["WL_RW_EN", "WL_W_EN", "REF_EN", "SENSE_EN", "SAE", "WRITE_EN", "REF_PRESET"]
             + bus("TRIMWL", 3) + bus("TRIMBL", 3) + ["READY"])
    lines = [HEADER, f".subckt citram4 {' '.join(ports)}"]

    lines.append("* ROW-DRIVER CURRENT BIAS, ROW DECODER, V_BL GENERATOR, VDD DETECTOR")
    lines.append("xwlbias pb VDD VSS wlbias")
    lines.append("xrowdec " + " ".join(bus("ADDR", 4) + ["WL_RW_EN", "WL_W_EN", "REF_EN", "READY"]
                                       + bus("TRIMWL", 3) + bus("wlrw_", ROWS) + bus("wlw_", ROWS)
                                       + ["ref_", "pb", "VDD", "VSS"]) + " rowdec")
    lines.append("xvblgen " + " ".join(bus("TRIMBL", 3) + ["write_en_g", "vbl_bias", "VDD", "VSS"]) + " vblgen")
    lines.append("xvddet VDD VSS REF_PRESET refset_ READY vddet")
    lines.append("xwgate WRITE_EN READY write_en_g VDD VSS and2")
    lines.append("xsgate SENSE_EN READY sense_en_g VDD VSS and2")
    lines.append("* SHARED READ BIAS AND TIMING")
    lines.append("xreadbias sense_en_g SAE write_en_g " + " ".join(bus("TRIMWL", 3))
                 + " loff bst pre preb saed sbp sbn pb VDD VDDA VSS readbias")

    lines.append("* ROW LINES ACROSS THE SLICES")
    row_lines = [(f"wlrw_{row}", f"wlrw{row}_") for row in range(ROWS)]
    row_lines += [(f"wlw_{row}", f"wlw{row}_") for row in range(ROWS)]
    row_lines += [("ref_", "ref_c"), ("refset_", "refset_c")]
    for driver, stem in row_lines:
        for column in range(COLUMNS):
            left = driver if column == 0 else f"{stem}{column - 1}"
            lines.append(f"r{stem}{column} {left} {stem}{column} {ROW_SEGMENT_OHM}")
            lines.append(f"c{stem}{column} {stem}{column} VSS {ROW_SEGMENT_FF}f")

    lines.append("* COLUMN SLICES AND WRITE DRIVERS")
    for column in range(COLUMNS):
        rows_rw = [f"wlrw{row}_{column}" for row in range(ROWS)]
        rows_w = [f"wlw{row}_{column}" for row in range(ROWS)]
        lines.append(f"xslice{column} bl{column} blb{column} " + " ".join(rows_rw + rows_w)
                     + f" ref_c{column} refset_c{column} sense_en_g loff bst pre preb saed sbp sbn DOUT{column} VDD VDDA VSS slice")
        lines.append(f"xwdrv{column} DIN{column} write_en_g vbl_bias bl{column} blb{column} VDD VDDA VSS wdrv")
    lines.append(".ends citram4")
    return "\n".join(lines) + "\n"


def rowload_netlist():
    """The other 15 columns of one row, for benches of a single slice: their cells and
    reference cells on WL_RW, WL_W, REF and REFSET, with the wire between the slices."""
    lines = [HEADER, ".subckt rowload WLRW WLW REF REFSET VDDA VSS"]
    for column in range(1, COLUMNS):
        for port, stem in (("WLRW", "wlrw"), ("WLW", "wlw"), ("REF", "ref"), ("REFSET", "refset")):
            left = port if column == 1 else f"{stem}{column - 1}"
            lines.append(f"r{stem}{column} {left} {stem}{column} {ROW_SEGMENT_OHM}")
            lines.append(f"c{stem}{column} {stem}{column} VSS {ROW_SEGMENT_FF}f")
        lines.append(f"xcell{column} VDDA VDDA wlrw{column} wlw{column} VDDA VSS cell4t")
        lines.append(f"xref{column} VDDA VDDA ref{column} refset{column} VDDA VSS refcell")
    lines.append(".ends rowload")
    return "\n".join(lines) + "\n"


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("spice")
    (out / "slice.sp").write_text(slice_netlist())
    (out / "citram4.sp").write_text(top_netlist())
    (out / "rowload.sp").write_text(rowload_netlist())


if __name__ == "__main__":
    main(sys.argv)
