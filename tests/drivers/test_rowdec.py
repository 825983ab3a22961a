#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
SCRIPT = os.path.join(ROOT, "scripts", "mkrowdec.py")
NETLIST = os.path.join(ROOT, "spice", "rowdec.sp")


def committed_lines():
    with open(NETLIST) as handle:
        return handle.read().splitlines()


def driver_nets_by_phase(lines, index):
    """Nets at one port position of the word-line drivers, gathered by phase (RW, W, REF)."""
    nets = {}
    for line in lines:
        fields = line.split()
        if fields and fields[-1] == "wldrv":
            phase = re.match(r"X(RW|W|REF)\d*$", fields[0]).group(1)
            nets.setdefault(phase, set()).add(fields[index])
    return nets


class RowDecoder(unittest.TestCase):

    def test_committed_netlist_matches_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "rowdec.sp")
            subprocess.run([sys.executable, SCRIPT, out], check=True)
            with open(out) as handle:
                self.assertEqual(handle.read().splitlines(), committed_lines())

    def test_33_drivers_and_no_multiplier(self):
        lines = committed_lines()
        drivers = [line for line in lines if line.split() and line.split()[-1] == "wldrv"]
        self.assertEqual(len(drivers), 33)
        self.assertFalse(any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in lines))

    def test_every_row_has_its_own_select_pair(self):
        for prefix in ("XRW", "XW"):
            pairs = {}
            for line in committed_lines():
                fields = line.split()
                if fields and re.fullmatch(prefix + r"\d+", fields[0]):
                    pairs[int(fields[0][len(prefix):])] = (fields[1], fields[2])
            self.assertEqual(len(set(pairs.values())), 16)
            self.assertEqual(pairs[5], ("PA1", "PB1"))
            self.assertEqual(pairs[14], ("PA2", "PB3"))

    def test_enables_are_gated_by_ready(self):
        gates = {line.split()[0]: line.split() for line in committed_lines() if line.startswith("XG")}
        for name, enable in (("XGRW", "RWD1"), ("XGW", "WD1"), ("XGREF", "REF_EN")):
            self.assertEqual(gates[name][1:3], [enable, "READY"])

    def test_row_enables_trail_the_address_by_two_inverters(self):
        cells = {line.split()[0]: line.split() for line in committed_lines() if line.startswith("XD")}
        for first, second, enable in (("XDRW0", "XDRW1", "WL_RW_EN"), ("XDW0", "XDW1", "WL_W_EN")):
            self.assertEqual(cells[first][1], enable)
            self.assertEqual(cells[first][-1], "rdinv")
            self.assertEqual(cells[second][1], cells[first][2])
            self.assertEqual(cells[second][-1], "rdinv")

    def test_reference_driver_selected_by_ref_enable_alone(self):
        ref = [line.split() for line in committed_lines() if line.startswith("XREF ")]
        self.assertEqual(ref[0][1:4], ["VDD", "VDD", "REFEN"])

    def test_trim_decoded_once_for_every_ladder(self):
        lines = committed_lines()
        decoders = [line.split() for line in lines if line.startswith("XTD")]
        self.assertEqual([fields[1:3] for fields in decoders],
                         [[f"TRIMWL{bit}", f"TRIMWLB{bit}"] for bit in range(3)])
        ladders = [line.split() for line in lines if line.split() and line.split()[-1] == "wlladder"]
        self.assertEqual(len(ladders), 3)
        for fields in ladders:
            self.assertEqual(fields[4:7], ["TRIMWLB0", "TRIMWLB1", "TRIMWLB2"])

    def test_one_ladder_a_phase(self):
        lines = committed_lines()
        ladders = {line.split()[0]: line.split()[1] for line in lines
                   if line.split() and line.split()[-1] == "wlladder"}
        self.assertEqual(ladders, {"XLRW": "VMRW", "XLW": "VMW", "XLREF": "VMREF"})
        self.assertEqual(driver_nets_by_phase(lines, 4), {"RW": {"VMRW"}, "W": {"VMW"}, "REF": {"VMREF"}})

    def test_one_rail_a_phase_from_its_ladder(self):
        # each ladder's current source feeds its phase's rail, and every driver of the
        # phase takes its divider current from that rail; all sources share the bias PB
        lines = committed_lines()
        ladders = {line.split()[0]: line.split()[1:4] for line in lines
                   if line.split() and line.split()[-1] == "wlladder"}
        self.assertEqual(ladders, {"XLRW": ["VMRW", "VPRW", "PB"], "XLW": ["VMW", "VPW", "PB"],
                                   "XLREF": ["VMREF", "VPREF", "PB"]})
        self.assertEqual(driver_nets_by_phase(lines, 5), {"RW": {"VPRW"}, "W": {"VPW"}, "REF": {"VPREF"}})
        header = next(line.split() for line in lines if line.startswith(".subckt rowdec "))
        self.assertEqual(header[-3:], ["PB", "VDD", "VSS"])

    def test_gates_are_leaf_schematics(self):
        lines = committed_lines()
        self.assertFalse(any("sky130_fd_pr__" in line for line in lines))
        used = {line.split()[-1] for line in lines if line.split() and line.split()[0].upper().startswith("X")}
        self.assertEqual(used, {"rdinv", "rdand2", "rdand2x", "rd_predec", "wldrv", "wlladder"})

    def test_generator_refuses_a_missing_output(self):
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
