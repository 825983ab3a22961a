#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
import unittest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "..", "flow", "seq", "figures.py")


def corner_log(corner, setup, hold, markers):
    return (f"report_checks output\n"
            f"setup_slack_{corner}_ns: {setup}\n"
            f"hold_slack_{corner}_ns: {hold}\n"
            f"route_markers_{corner}: {markers}\n")


class Figures(unittest.TestCase):

    def run_script(self, slow_text, fast_text):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, text in (("slow.log", slow_text), ("fast.log", fast_text)):
                path = os.path.join(folder, name)
                if text is not None:
                    with open(path, "w", encoding="utf-8") as log:
                        log.write(text)
                paths.append(path)
            result = subprocess.run([sys.executable, SCRIPT, *paths],
                                    capture_output=True, text=True, check=False)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return result.returncode, figures

    def test_known_values(self):
        code, figures = self.run_script(corner_log("slow", "1.2500", "-0.0400", 0),
                                        corner_log("fast", "3.1000", "0.0800", 0))
        self.assertEqual(code, 0)
        self.assertEqual(figures, {"route_violations": 0,
                                   "setup_slack_slow_ns": 1.25,
                                   "hold_slack_slow_ns": -0.04,
                                   "setup_slack_fast_ns": 3.1,
                                   "hold_slack_fast_ns": 0.08})

    def test_corners_keep_their_names(self):
        code, figures = self.run_script(corner_log("slow", "0.5000", "0.3000", 2),
                                        corner_log("fast", "2.0000", "0.1000", 2))
        self.assertEqual(code, 0)
        self.assertEqual(figures["setup_slack_slow_ns"], 0.5)
        self.assertEqual(figures["hold_slack_fast_ns"], 0.1)
        self.assertEqual(figures["route_violations"], 2)

    def test_logs_swapped(self):
        code, _ = self.run_script(corner_log("fast", "2.0", "0.1", 0),
                                  corner_log("slow", "0.5", "0.3", 0))
        self.assertNotEqual(code, 0)

    def test_missing_log(self):
        code, _ = self.run_script(corner_log("slow", "1.0", "0.1", 0), None)
        self.assertNotEqual(code, 0)

    def test_missing_line(self):
        text = corner_log("slow", "1.0", "0.1", 0).replace("hold_slack_slow_ns", "hold")
        code, _ = self.run_script(text, corner_log("fast", "1.0", "0.1", 0))
        self.assertNotEqual(code, 0)

    def test_nothing_timed(self):
        code, _ = self.run_script(corner_log("slow", "1e+30", "1e+30", 0),
                                  corner_log("fast", "1.0", "0.1", 0))
        self.assertNotEqual(code, 0)

    def test_garbled_value(self):
        code, _ = self.run_script(corner_log("slow", "nan", "0.1", 0),
                                  corner_log("fast", "1.0", "0.1", 0))
        self.assertNotEqual(code, 0)

    def test_marker_counts_disagree(self):
        code, _ = self.run_script(corner_log("slow", "1.0", "0.1", 0),
                                  corner_log("fast", "1.0", "0.1", 3))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
