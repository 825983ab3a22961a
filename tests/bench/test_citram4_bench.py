import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import citram4_bench as bench  # noqa: E402


class ParseFigures(unittest.TestCase):
    def test_reads_numbers(self):
        text = "noise\nerrors = 3\ntrim_code = 4.000000e+00\n"
        self.assertEqual(bench.parse_figures(text), {"errors": 3.0, "trim_code": 4.0})

    def test_garbled_value_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_figures("errors = three\n")

    def test_ignores_other_lines(self):
        self.assertEqual(bench.parse_figures("Doing analysis at TEMP = 25\n"), {})


class PickCode(unittest.TestCase):
    @staticmethod
    def passes(codes):
        return {code: code in codes for code in range(8)}

    def test_odd_run_centre(self):
        self.assertEqual(bench.pick_code(self.passes({1, 2, 3, 4, 5}))[0], 3)

    def test_even_run_lower_middle(self):
        self.assertEqual(bench.pick_code(self.passes({2, 3, 4, 5}))[0], 3)

    def test_first_run_either_length(self):
        self.assertEqual(bench.pick_code(self.passes({0, 1, 4, 5, 6})), (0, [0, 1]))
        self.assertEqual(bench.pick_code(self.passes({2, 3, 4, 6})), (3, [2, 3, 4]))

    def test_search_stopped_at_first_failure_above(self):
        # codes 0 and 1 fail, 2 to 4 pass, 5 fails and ends the search
        passes = {0: False, 1: False, 2: True, 3: True, 4: True, 5: False}
        self.assertEqual(bench.pick_code(passes), (3, [2, 3, 4]))

    def test_stopped_inside_window_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.pick_code({0: False, 1: True, 2: True})

    def test_stopped_before_a_pass_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.pick_code({0: False, 1: False, 2: False})

    def test_single_code(self):
        self.assertEqual(bench.pick_code(self.passes({7})), (7, [7]))

    def test_no_code_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.pick_code(self.passes(set()))

    def test_gap_in_codes_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.pick_code({0: False, 1: True, 3: False})


class FallbackCode(unittest.TestCase):
    def test_fewest_failures(self):
        failures = {0: 1, 1: 3, 2: 3, 3: 3, 4: 3, 5: 3, 6: 3, 7: 4}
        self.assertEqual(bench.fallback_code(failures), 0)
        self.assertEqual(bench.fallback_code({code: failures[7 - code] for code in range(8)}), 7)

    def test_tie_goes_to_the_middle(self):
        self.assertEqual(bench.fallback_code({code: 2 for code in range(8)}), 3)
        self.assertEqual(bench.fallback_code({0: 1, 1: 2, 2: 2, 3: 2, 4: 2, 5: 2, 6: 2, 7: 1}), 0)


class Waves(unittest.TestCase):
    def test_read_phases(self):
        waves = bench.access_waves([("R", 1)], 100.0)
        delay = bench.PIN_DELAY_NS
        self.assertIn(f"{100 + delay:.3f}n 0", waves["ref_en"])
        self.assertIn(f"{105 + delay:.3f}n {{vdd}}", waves["ref_en"])
        self.assertIn(f"{110 + delay:.3f}n {{vdd}}", waves["wl_rw_en"])
        self.assertEqual(waves["write_en"], ["0 0"])

    def test_write_phases(self):
        waves = bench.access_waves([("W", 0), ("W", 1)], 0.0)
        delay = bench.PIN_DELAY_NS
        self.assertIn(f"{5 + delay:.3f}n 0", waves["wl_rw_en"])
        self.assertIn(f"{60 + delay:.3f}n 0", waves["wl_w_en"])
        self.assertEqual(len(waves["din"]), 5)

    def test_strobes(self):
        program = [("W", 1), ("R", 1), ("R", 0)]
        self.assertEqual(bench.read_strobes(program, 10.0), [(80.0, 1), (120.0, 0)])


class MarchPattern(unittest.TestCase):
    def test_checkerboard_and_inverse(self):
        words = bench.march_reads()
        self.assertEqual(len(words), 32)
        self.assertEqual(words[0], 0xAAAA)
        self.assertEqual(words[1], 0x5555)
        self.assertEqual(words[16], 0x5555)


class Decks(unittest.TestCase):
    def test_trim_deck_runs_at_25c_and_stops_above_its_window(self):
        deck = (bench.ROOT / "benches" / "trim.sp").read_text()
        lines = deck.splitlines()
        self.assertLess(lines.index(".include $SIGNOFF_HEADER"), lines.index(".temp 25"))
        self.assertIn("      break", deck)
        self.assertIn("tran 100p $&tstop", deck)

    def test_trim_program_of_every_code(self):
        program = bench.trim_program(1.62)
        self.assertIn("set codes = ( 0 1 2 3 4 5 6 7 )", program)
        self.assertIn("compose strobe_ns values 85.0 165.0 245.0 285.0 365.0", program)
        self.assertIn("compose strobe_bit values 1 1 0 0 0", program)
        self.assertIn(".csparam tstop=375.0n", program)
        self.assertIn(".ic v(xslice.xcell2.dn)=1.62 v(xslice.xcell2.dnb)=0", program)

    def test_represet_program_reads_first_without_judging(self):
        program = bench.trim_program(1.8, bench.REPRESET_PROGRAM, preset_ns=None, codes=[3], flipped_reference=True)
        self.assertIn("compose strobe_bit values -1 1 0", program)
        self.assertIn(".ic v(xslice.xref.rn)=0 v(xslice.xref.rnb)=1.8", program)
        self.assertNotIn("5.100n", program.split("vref_preset")[1].split("\n")[0])

    def test_program_with_one_read_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.trim_program(1.8, [("W", 1), ("R", 1)])


class ClockVectors(unittest.TestCase):
    def rows(self, stop_ns):
        return [line.split() for line in bench.clock_vectors(stop_ns).splitlines() if not line.startswith("*")]

    def test_edges_and_reset(self):
        rows = self.rows(12.5)
        self.assertEqual(rows[0], ["0", "0s", "0s"])
        times = [float(row[0]) * 1e9 for row in rows[1:]]
        self.assertEqual([round(t, 3) for t in times], [2.5, 5.0, 7.5, 10.0, 12.5, 15.0])
        self.assertEqual([row[1] for row in rows[1:]], ["1s", "0s"] * 3)
        # released on the falling edge at 10 ns, so the rising edge at 12.5 ns is the first one out of reset
        self.assertEqual([row[2] for row in rows[1:]], ["0s", "0s", "0s", "1s", "1s", "1s"])

    def test_stop_sets_the_length(self):
        self.assertEqual(len(self.rows(100.0)) - 1, 2 * 20)


class PortHeaders(unittest.TestCase):
    HEADER = """
    VL_IN8(&pins_in,2,0);
    VL_OUT(&pins_out,28,0);
    """

    def test_one_line_a_port(self):
        headers = bench.port_headers(self.HEADER)
        self.assertTrue(headers["inputs.h"].endswith("VL_DATA(8,pins_in,2,0)\n"))
        self.assertTrue(headers["outputs.h"].endswith("VL_DATA(,pins_out,28,0)\n"))
        self.assertNotIn("VL_DATA", headers["inouts.h"])

    def test_missing_output_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.port_headers("VL_IN8(&pins_in,2,0);")


class NominalHeader(unittest.TestCase):
    """The sense bench's trim search runs on the corner without mismatch (review case R2)."""
    def nominal(self, text):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(text)
            return Path(bench.nominal_header(str(header), folder)).read_text()

    def test_mismatch_switched_off(self):
        text = self.nominal("* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.temp 25\n")
        self.assertIn(".param MC_MM_SWITCH=0\n", text)
        self.assertNotIn("MC_MM_SWITCH=1", text)
        self.assertIn(".temp 25", text)

    def test_spaced_form(self):
        self.assertIn(".param MC_MM_SWITCH=0", self.nominal(".param MC_MM_SWITCH = 1\n"))

    def test_missing_switch_fails(self):
        with self.assertRaises(bench.BenchError):
            self.nominal("* tt\n.temp 25\n")


class SharedTrimSearch(unittest.TestCase):
    """Mismatch samples of one corner share one nominal trim search (review case S12)."""
    HEADER = "* tt sample {n}\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH={pr}\n.temp 25\n.option seed={n}\n"

    def key(self, n, pr=0, temp=25, cells="x1 a b cell\n", vdd=1.8):
        text = self.HEADER.format(n=n, pr=pr).replace(".temp 25", f".temp {temp}")
        return bench.nominal_trim_key(text, cells, vdd)

    def test_samples_of_a_corner_share_a_key(self):
        self.assertEqual(self.key(1), self.key(2))

    def test_seed_counts_with_process_variation(self):
        self.assertNotEqual(self.key(1, pr=1), self.key(2, pr=1))

    def test_corner_cells_and_supply_count(self):
        self.assertNotEqual(self.key(1), self.key(1, temp=85))
        self.assertNotEqual(self.key(1), self.key(1, cells="x1 a b other\n"))
        self.assertNotEqual(self.key(1), self.key(1, vdd=1.62))

    def test_second_sample_reuses_the_search(self):
        calls = []

        def search(header, netlist, vdd, workdir):
            calls.append(workdir)
            return 3, [2, 3, 4], {0: 2, 1: 1, 2: 0, 3: 0, 4: 0, 5: 1}

        with tempfile.TemporaryDirectory() as folder:
            results = []
            for n in (1, 2):
                run = Path(folder) / f"tt_sample_{n}"
                run.mkdir()
                header = run / "header_nominal.spice"
                header.write_text(self.HEADER.format(n=n, pr=0))
                cells = run / "cells.spice"
                cells.write_text("x1 a b cell\n")
                results.append(bench.shared_trim_search(str(header), str(cells), 1.8, str(run), search=search))
        self.assertEqual(len(calls), 1)
        self.assertEqual(results[0], results[1])
        self.assertEqual(results[1][2][5], 1)

    def test_failed_search_keeps_nothing(self):
        def search(header, netlist, vdd, workdir):
            raise bench.BenchError("trim search printed no trim_failures_code0")

        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "tt_sample_1"
            run.mkdir()
            (run / "h.spice").write_text(self.HEADER.format(n=1, pr=0))
            (run / "c.spice").write_text("x1 a b cell\n")
            with self.assertRaises(bench.BenchError):
                bench.shared_trim_search(str(run / "h.spice"), str(run / "c.spice"), 1.8, str(run), search=search)
            self.assertEqual(list((Path(folder) / "nominal-trim").glob("*.json")), [])


class NgspiceFailures(unittest.TestCase):
    def test_bad_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench.BenchError):
                deck = Path(folder) / "broken.sp"
                deck.write_text("* broken\nx1 a 0 nosuch\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")
                bench.run_deck(deck, folder, "broken")


if __name__ == "__main__":
    unittest.main()
