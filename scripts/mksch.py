#!/usr/bin/env python3
"""Types out an xschem leaf schematic from a device table (xschem/NAME.dev)."""
import sys
from pathlib import Path

PITCH_X = 260
PITCH_Y = 200


def parse(text):
    ports, devices = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if line.split()[0] == "port":
            ports += [(entry.split(":")[0], (entry.split(":") + ["io"])[1]) for entry in line.split()[1:]]
            continue
        fields = line.split(None, 8)
        if len(fields) < 9 or fields[1] not in ("n", "p"):
            raise ValueError(f"line {number}: expected NAME n|p D G S B W L reason")
        name, kind, drain, gate, source, bulk, width, length, reason = fields
        devices.append(dict(name=name, kind=kind, d=drain, g=gate, s=source, b=bulk,
                            w=float(width), l=float(length), reason=reason))
    if not ports or not devices:
        raise ValueError("a table needs ports and devices")
    return ports, devices


def label(x, y, net, serial):
    return [f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{serial} lab={net}}}"]


def device_text(device, x, y, serial):
    nmos = device["kind"] == "n"
    drain_y, source_y = (y - 30, y + 30) if nmos else (y + 30, y - 30)
    drain_end = drain_y - 20 if nmos else drain_y + 20
    source_end = source_y + 20 if nmos else source_y - 20
    wires = [((x + 20, drain_y), (x + 20, drain_end), device["d"]),
             ((x + 20, source_y), (x + 20, source_end), device["s"]),
             ((x - 20, y), (x - 40, y), device["g"]),
             ((x + 20, y), (x + 40, y), device["b"])]
    out = []
    for index, (start, end, net) in enumerate(wires):
        out.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={net}}}")
        out += label(end[0], end[1], net, f"{serial}_{index}")
    width, length = device["w"], device["l"]
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 3)
    model = "nfet_01v8" if nmos else "pfet_01v8"
    out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={device['name']} L={length:g} W={width:g} "
               f"nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
               f"model={model} spiceprefix=X mult=1}}")
    out.append(f"T {{{device['reason']}}} {x - 40} {y + 60} 0 0 0.15 0.15 {{}}")
    return out


def schematic(table_text, source_name):
    ports, devices = parse(table_text)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{typed out by scripts/mksch.py from {source_name}}} 0 -160 0 0 0.3 0.3 {{}}"]
    symbols = {"in": "ipin", "out": "opin", "io": "iopin"}
    for index, (net, direction) in enumerate(ports):
        lines.append(f"C {{devices/{symbols[direction]}.sym}} -200 {index * 20} 0 0 {{name=p{index + 1} lab={net}}}")
    columns = 6
    for index, device in enumerate(devices):
        x = (index % columns) * PITCH_X
        y = (index // columns) * PITCH_Y
        lines += device_text(device, x, y, index)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: mksch.py TABLE.dev OUT.sch")
    table = Path(argv[1])
    Path(argv[2]).write_text(schematic(table.read_text(), table.name))


if __name__ == "__main__":
    main(sys.argv)
