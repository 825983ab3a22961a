#!/usr/bin/env python3
"""PNG plot of an xschem leaf for doc/schematics, from xschem's SVG through ImageMagick.

ImageMagick's own SVG reader gives up on xschem's CSS classes ("nested too deeply")
and has no default font, so the classes are written out on each element and the
text gets DejaVu Sans first."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

STYLE_CLASS = re.compile(r"\.(l\d+)\{([^}]*)\}")
SHAPE = re.compile(r'<(path|circle|rect) class="(l\d+)"')


def flat_svg(text):
    styles = {}
    for name, body in STYLE_CLASS.findall(text):
        pairs = [item.split(":", 1) for item in body.split(";") if ":" in item]
        styles[name] = " ".join(f'{key.strip()}="{value.strip()}"' for key, value in pairs)
    if not styles:
        raise SystemExit("no layer styles in the SVG")
    text = re.sub(r"<style.*?</style>", "", text, flags=re.S)
    text = SHAPE.sub(lambda match: f"<{match.group(1)} {styles[match.group(2)]}", text)
    # an unfilled circle keeps its layer's stroke
    text = re.sub(r'fill="[^"]*"((?:(?!/>).)*?)style="fill:none;"', r'fill="none"\1', text)
    return text.replace("<text ", '<text font-family="DejaVu Sans" ')


def main(schematic, target):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    with tempfile.TemporaryDirectory() as folder:
        raw, flat = Path(folder) / "raw.svg", Path(folder) / "flat.svg"
        subprocess.run(["xschem", "-x", "-q", "--svg", "--plotfile", str(raw), "--rcfile", str(rcfile),
                        "--tcl", "set undo_type memory", schematic], check=True, capture_output=True)
        if not raw.is_file():
            raise SystemExit(f"xschem wrote no SVG for {schematic}")
        flat.write_text(flat_svg(raw.read_text()))
        subprocess.run(["convert", "-density", "366", str(flat), "-colors", "256", f"PNG8:{target}"], check=True)


if __name__ == "__main__":
    main(*sys.argv[1:3])
