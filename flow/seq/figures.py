#!/usr/bin/env python3

import math
import re
import sys

SLACK_LIMIT_NS = 1.0e3  # OpenSTA prints about 1e30 where nothing is constrained


def read_corner(path, corner):
    """Returns the setup slack, hold slack and marker count of one corner's log."""
    with open(path, encoding="utf-8") as log:
        text = log.read()
    values = {}
    for name in (f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns",
                 f"route_markers_{corner}"):
        found = re.findall(rf"^{name}: (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines of {name}")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise ValueError(f"{path}: {name} is {found[0]}, so nothing was timed")
        values[name] = value
    markers = values[f"route_markers_{corner}"]
    if markers != int(markers) or markers < 0:
        raise ValueError(f"{path}: marker count {markers}")
    return values[f"setup_slack_{corner}_ns"], values[f"hold_slack_{corner}_ns"], int(markers)


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py SLOW_LOG FAST_LOG", file=sys.stderr)
        return 2
    try:
        slow = read_corner(argv[1], "slow")
        fast = read_corner(argv[2], "fast")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Both logs read the same database, so their marker counts must agree.
    if slow[2] != fast[2]:
        print(f"error: marker counts differ ({slow[2]} and {fast[2]})", file=sys.stderr)
        return 1

    print(f"route_violations = {slow[2]}")
    print(f"setup_slack_slow_ns = {slow[0]:.4f}")
    print(f"hold_slack_slow_ns = {slow[1]:.4f}")
    print(f"setup_slack_fast_ns = {fast[0]:.4f}")
    print(f"hold_slack_fast_ns = {fast[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
