#!/usr/bin/env python3
"""Kit devices in a subcircuit, counted through its hierarchy."""
import argparse
import re
import sys
from pathlib import Path

KIT = re.compile(r"^sky130_fd_pr__\w+$")


def subcircuits(texts):
    """Instance lists of every .subckt in the texts: name -> [model or subcircuit name]."""
    found, current = {}, None
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for raw in joined.splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                found[current] = []
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if not names:
                    raise ValueError(f"instance without a model: {line}")
                found[current].append(names[-1])
    return found


def count(name, found, memo=None):
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in found:
        raise KeyError(f"no subcircuit {name}")
    total = 0
    for child in found[name]:
        if KIT.match(child):
            total += 1
        elif child in found:
            total += count(child, found, memo)
        else:
            raise KeyError(f"{name} instantiates {child}, which is neither a kit device nor a subcircuit here")
    memo[name] = total
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    found = subcircuits(Path(name).read_text() for name in args.files)
    memo = {}
    print(f"{args.top} = {count(args.top, found, memo)}")
    for name in sorted(found):
        if name != args.top and name in memo:
            print(f"  {name} = {memo[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
