#!/usr/bin/env python3
"""Plots the cell's V_WL window and the row driver's codes at each corner (doc/window.png)."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "sf", "ff", "fs"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_window.py CELL_LOG_PATTERN WLDRV_LOG_PATTERN OUT.png "
                 "(patterns hold {corner})")
    cell_pattern, driver_pattern, out = argv[1:]
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        cell = figures(cell_pattern.format(corner=corner))
        driver = figures(driver_pattern.format(corner=corner))
        low, high = cell["write_limit_v"], cell["disturb_limit_v"]
        axis.bar(index, high - low, bottom=low, width=0.5, color="#9cc3e6",
                 label="cell window" if index == 0 else None)
        codes = [driver[f"vwl_code{code}"] for code in range(8) if f"vwl_code{code}" in driver]
        axis.scatter([index + 0.32] * len(codes), codes, s=12, color="#c0504d",
                     label="V_WL codes" if index == 0 else None)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("V_WL (V)")
    axis.set_title("cell write-to-disturb window and row-driver codes")
    axis.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
