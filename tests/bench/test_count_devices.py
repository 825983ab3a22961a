import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import count_devices  # noqa: E402

LEAF = """.subckt inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
+ ad=0.2 as=0.2 pd=2 ps=2
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1 as=0.1 pd=1 ps=1
.ends
"""
TOP = """* two inverters and a wire
.subckt pair A Y VDD VSS
XI1 A M VDD VSS inv
XI2 M Y VDD VSS inv
r1 M VSS 1k
.ends pair
"""


class CountDevices(unittest.TestCase):
    def test_counts_through_the_hierarchy(self):
        found = count_devices.subcircuits([LEAF, TOP])
        self.assertEqual(count_devices.count("inv", found), 2)
        self.assertEqual(count_devices.count("pair", found), 4)

    def test_continuation_lines_do_not_add_devices(self):
        found = count_devices.subcircuits([LEAF])
        self.assertEqual(found["inv"], ["sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"])

    def test_missing_subcircuit_fails(self):
        found = count_devices.subcircuits([TOP])
        with self.assertRaises(KeyError):
            count_devices.count("pair", found)
        with self.assertRaises(KeyError):
            count_devices.count("nothing", found)

    def test_instance_without_a_model_fails(self):
        with self.assertRaises(ValueError):
            count_devices.subcircuits([".subckt bad A\nX1 a=1\n.ends\n"])


if __name__ == "__main__":
    unittest.main()
