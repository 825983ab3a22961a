import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import citram4_bench as bench  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS = 1e-9
STEP = 0.1 * NS


def grid(stop_ns):
    return [index * STEP for index in range(round(stop_ns * NS / STEP) + 1)]


def pwl(time, points):
    """Piecewise-linear wave through (ns, value) points, held flat outside them."""
    values = []
    for moment in time:
        moment_ns = moment / NS
        if moment_ns <= points[0][0]:
            values.append(points[0][1])
            continue
        for (time0, value0), (time1, value1) in zip(points, points[1:]):
            if time0 <= moment_ns <= time1:
                values.append(value0 + (value1 - value0) * (moment_ns - time0) / (time1 - time0))
                break
        else:
            values.append(points[-1][1])
    return values


def pulses(time, edges_ns, width_ns, high=1.8):
    points = [(0.0, 0.0)]
    for edge in edges_ns:
        points += [(edge, 0.0), (edge + 0.1, high), (edge + width_ns, high), (edge + width_ns + 0.1, 0.0)]
    return pwl(time, points)


# WAVEFORM FILES
class ReadWaves(unittest.TestCase):
    def test_ngspice_output(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "level.sp").write_text(".param level=1.5\n")
            bench.run_deck(CASES / "waves.sp", folder, "waves", variables={"SIGNOFF_DIR": folder})
            waves = measure.read_waves(Path(folder) / "waves.data")
        self.assertAlmostEqual(waves.time[-1], 20 * NS, delta=1e-15)
        self.assertAlmostEqual(measure.value_at(waves.time, waves["ramp"], 5 * NS), 0.75, places=6)
        self.assertAlmostEqual(measure.value_at(waves.time, waves["ramp"], 15 * NS), 1.5, places=6)
        # a source that delivers has a negative branch current
        self.assertAlmostEqual(waves["vsupply#branch"][-1], -2e-3, places=9)
        waves.require_until(20 * NS)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(CASES / "no_such.data")

    def test_garbled_files_fail(self):
        for name in ("waves_garbled", "waves_nan", "waves_ragged", "waves_backwards", "waves_headless"):
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                measure.read_waves(CASES / f"{name}.data")

    def test_missing_vector_fails(self):
        waves = measure.Waves([0.0, NS], {"ramp": [0.0, 1.0]})
        with self.assertRaises(measure.MeasureError):
            waves["dout0"]

    def test_short_run_fails(self):
        waves = measure.Waves([0.0, 150 * NS], {"ramp": [0.0, 1.0]})
        waves.require_until(150 * NS)
        with self.assertRaises(measure.MeasureError):
            waves.require_until(300 * NS)


class RunDeck(unittest.TestCase):
    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench.BenchError):
                bench.run_deck(CASES / "missing_library.sp", folder, "missing_library")


# PRIMITIVES
class Primitives(unittest.TestCase):
    def setUp(self):
        self.time = grid(30)
        self.wave = pwl(self.time, [(0, 0), (10, 0), (20, 1.8), (30, 0)])

    def test_crossings_by_direction(self):
        self.assertAlmostEqual(measure.crossings(self.time, self.wave, 0.9, "rise")[0], 15 * NS, delta=1e-15)
        self.assertAlmostEqual(measure.crossings(self.time, self.wave, 0.9, "fall")[0], 25 * NS, delta=1e-15)
        self.assertEqual(len(measure.crossings(self.time, self.wave, 0.9, "either")), 2)

    def test_integral_of_a_triangle(self):
        self.assertAlmostEqual(measure.integral(self.time, self.wave, 0, 30 * NS), 18 * NS, delta=1e-15)
        self.assertAlmostEqual(measure.integral(self.time, self.wave, 20 * NS, 25 * NS), 6.75 * NS, delta=1e-15)

    def test_outside_the_waveform_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.value_at(self.time, self.wave, 31 * NS)
        with self.assertRaises(measure.MeasureError):
            measure.integral(self.time, self.wave, 10 * NS, 40 * NS)
        with self.assertRaises(measure.MeasureError):
            measure.integral(self.time, self.wave, 20 * NS, 10 * NS)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings(self.time, self.wave[:-1], 0.9, "rise")


# MARCH
class ErrorCount(unittest.TestCase):
    HALF = 0.9
    SETTLE = 4 * NS

    def count(self, dout_words, expected_words, strobes_ns=None, stop_ns=None):
        """dout changes to each word 2 ns after its strobe and holds it for 40 ns."""
        strobes_ns = [40 * index + 10 for index in range(len(dout_words))] if strobes_ns is None else strobes_ns
        time = grid(stop_ns or 40 * len(dout_words) + 10)
        douts = []
        for bit in range(16):
            points = [(0, 0.0)]
            for index, word in enumerate(dout_words):
                level = 1.8 if (word >> bit) & 1 else 0.0
                start = 40 * index + 12
                points += [(start, points[-1][1]), (start + 0.2, level)]
            douts.append(pwl(time, points))
        return measure.error_count(time, pulses(time, strobes_ns, 5), douts, expected_words, self.HALF, self.SETTLE)

    def test_no_error(self):
        self.assertEqual(self.count([0xAAAA, 0x5555], [0xAAAA, 0x5555]), 0)

    def test_known_errors(self):
        # three wrong bits in the first word and the whole second word inverted
        self.assertEqual(self.count([0xAAAA ^ 0x0007, 0xAAAA], [0xAAAA, 0x5555]), 3 + 16)

    def test_sampled_after_the_settle_time(self):
        # at the strobe itself dout still holds the previous word
        self.assertEqual(self.count([0xFFFF, 0x0000], [0xFFFF, 0x0000]), 0)

    def test_sampled_at_the_settle_time(self):
        # dout is right from 2 ns to 6 ns after the strobe and wrong before and after
        time = grid(40)
        strobe = pulses(time, [10], 5)
        dout = pwl(time, [(0, 0), (11.9, 0), (12.1, 1.8), (15.9, 1.8), (16.1, 0)])
        self.assertEqual(measure.error_count(time, strobe, [dout], [1], self.HALF, self.SETTLE), 0)
        self.assertEqual(measure.error_count(time, strobe, [dout], [1], self.HALF, 2 * self.SETTLE), 1)

    def test_missing_strobe_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.count([0xAAAA, 0x5555], [0xAAAA, 0x5555], strobes_ns=[10])

    def test_extra_strobe_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.count([0xAAAA, 0x5555], [0xAAAA, 0x5555], strobes_ns=[10, 50, 70])

    def test_sample_after_the_end_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.count([0xAAAA], [0xAAAA], strobes_ns=[10], stop_ns=13)


class LargestRise(unittest.TestCase):
    def setUp(self):
        self.time = grid(100)

    def lines(self, peaks):
        return [pwl(self.time, [(0, 0), (40, 0), (45, peak), (50, 0)]) for peak in peaks]

    def test_largest_line_in_either_order(self):
        self.assertAlmostEqual(measure.largest_rise(self.time, self.lines([0.12, 0.05]), 20 * NS, 80 * NS), 0.12)
        self.assertAlmostEqual(measure.largest_rise(self.time, self.lines([0.05, 0.12]), 20 * NS, 80 * NS), 0.12)

    def test_window_and_sign(self):
        outside = pwl(self.time, [(0, 0), (5, 0.5), (10, 0)])
        dip = pwl(self.time, [(0, 0), (40, 0), (45, -0.3), (50, 0)])
        lines = self.lines([0.08]) + [outside, dip]
        self.assertAlmostEqual(measure.largest_rise(self.time, lines, 20 * NS, 80 * NS), 0.08)

    def test_no_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.largest_rise(self.time, [], 20 * NS, 80 * NS)


# READ TIMING
class AccessTime(unittest.TestCase):
    """Three reads started by the clock edges at 42.5, 82.5 and 122.5 ns; SENSE_EN follows by 0.3 ns."""
    EDGES_NS = [2.5 + 5 * index for index in range(40)]
    READS_NS = [42.5, 82.5, 122.5]
    WORDS = [0xAAAA, 0x5555, 0xAAAA]

    def measure(self, delays, returned=None, expected=None, glitch=None):
        """delays[(read, bit)] in ns after the read's clock edge, 3 ns for the others."""
        returned = returned or self.WORDS
        time = grid(170)
        sense_en = pulses(time, [edge + 0.3 for edge in self.READS_NS], 15)
        douts = []
        for bit in range(16):
            points = [(0, 0.0)]
            for read, (edge, word) in enumerate(zip(self.READS_NS, returned), start=1):
                level = 1.8 if (word >> bit) & 1 else 0.0
                delay = delays.get((read, bit), 3.0)
                if glitch == (read, bit):
                    points += [(edge + 1, points[-1][1]), (edge + 1.2, level), (edge + 2, level),
                               (edge + 2.2, 1.8 - level)]
                points += [(edge + delay - 0.1, points[-1][1]), (edge + delay + 0.1, level)]
            douts.append(pwl(time, points))
        edges = [edge * NS for edge in self.EDGES_NS]
        return measure.access_time(time, sense_en, douts, expected or returned, 0.9, edges, 40 * NS) / NS

    def test_from_the_clock_edge(self):
        self.assertAlmostEqual(self.measure({}), 3.0, places=6)

    def test_worst_read_in_either_order(self):
        self.assertAlmostEqual(self.measure({(2, 5): 7.0, (3, 9): 6.0}), 7.0, places=6)
        self.assertAlmostEqual(self.measure({(2, 5): 6.0, (3, 9): 7.0}), 7.0, places=6)

    def test_worst_bit_in_either_order(self):
        self.assertAlmostEqual(self.measure({(2, 0): 4.0, (2, 15): 5.0}), 5.0, places=6)
        self.assertAlmostEqual(self.measure({(2, 0): 5.0, (2, 15): 4.0}), 5.0, places=6)

    def test_first_read_left_out(self):
        self.assertAlmostEqual(self.measure({(1, 3): 20.0}), 3.0, places=6)

    def test_last_crossing_of_a_glitch(self):
        self.assertAlmostEqual(self.measure({(2, 4): 8.0}, glitch=(2, 4)), 8.0, places=6)

    def test_wrong_word_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.measure({}, expected=[0xAAAA, 0x5555, 0x5555])

    def test_unchanged_bits_fail(self):
        # read 3 returns the word of read 2, as expected, so no dout bit changes in it
        with self.assertRaises(measure.MeasureError):
            self.measure({}, returned=[0xAAAA, 0x5555, 0x5555])

    def test_read_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            time = grid(170)
            sense_en = pulses(time, [42.8, 82.8], 15)
            douts = [pwl(time, [(0, 0.0)])] * 16
            measure.access_time(time, sense_en, douts, self.WORDS, 0.9, [2.5 * NS], 40 * NS)


# POWER AND LEAKAGE
class ReadPower(unittest.TestCase):
    def setUp(self):
        self.time = grid(200)

    def test_both_supplies_times_vdd(self):
        # a 1 mA spike before the window must not count
        vdd_current = pwl(self.time, [(0, -1e-3), (20, -1e-3), (20.1, -10e-6)])
        vdda_current = pwl(self.time, [(0, -20e-6)])
        power = measure.read_power(self.time, [vdd_current, vdda_current], 1.8, 50 * NS, 170 * NS)
        self.assertAlmostEqual(power * 1e6, 54.0, places=6)

    def test_charge_over_the_window(self):
        # a triangle of 60 uA peak across the window holds half of its peak as a mean
        current = pwl(self.time, [(0, 0), (50, 0), (110, -60e-6), (170, 0)])
        self.assertAlmostEqual(measure.read_power(self.time, [current], 2.0, 50 * NS, 170 * NS) * 1e6, 60.0, places=6)

    def test_current_into_the_supply_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_power(self.time, [pwl(self.time, [(0, 10e-6)])], 1.8, 50 * NS, 170 * NS)

    def test_no_supply_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_power(self.time, [], 1.8, 50 * NS, 170 * NS)


class Leakage(unittest.TestCase):
    def setUp(self):
        self.time = grid(400)

    def test_mean_over_the_window(self):
        # the start-up charge before 300 ns must not count; the ramp's mean is 2 uA
        branch = pwl(self.time, [(0, -1e-3), (100, -1e-3), (110, -1e-6), (300, -1e-6), (400, -3e-6)])
        self.assertAlmostEqual(measure.supply_current(self.time, branch, 300 * NS, 400 * NS) * 1e6, 2.0, places=6)

    def test_current_into_the_supply_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.supply_current(self.time, pwl(self.time, [(0, 1e-6)]), 300 * NS, 400 * NS)

    def test_window_to_the_last_point(self):
        # ngspice ends the run at 4.0000000000e-07, a hair before 400 * 1e-9
        time = [0.0, 3e-7, float("4.0000000000e-07")]
        current = measure.supply_current(time, [-1e-6] * 3, 300 * 1e-9, 400 * 1e-9)
        self.assertAlmostEqual(current * 1e6, 1.0, places=9)

    def test_window_past_the_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.supply_current(self.time, pwl(self.time, [(0, -1e-6)]), 300 * NS, 500 * NS)


# SENSE
class SenseDifferential(unittest.TestCase):
    def test_signed_for_a_correct_read(self):
        self.assertAlmostEqual(measure.signed_differential(0.9, 0.7, 0), 0.2)
        self.assertAlmostEqual(measure.signed_differential(0.9, 0.7, 1), -0.2)
        self.assertAlmostEqual(measure.signed_differential(0.65, 0.95, 1), 0.3)

    def test_worse_in_either_order(self):
        self.assertEqual(measure.worse_differential(0.05, 0.02), 0.02)
        self.assertEqual(measure.worse_differential(0.02, 0.05), 0.02)
        self.assertEqual(measure.worse_differential(0.03, -0.01), -0.01)

    def test_bad_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.signed_differential(0.9, 0.7, 2)
        with self.assertRaises(measure.MeasureError):
            measure.signed_differential(float("nan"), 0.7, 0)
        with self.assertRaises(measure.MeasureError):
            measure.worse_differential(0.02, float("nan"))


class DataBalance(unittest.TestCase):
    def test_known_answer_in_percent_of_the_larger(self):
        # 480 and 600 mV differ by 120 mV, a fifth of the larger
        self.assertAlmostEqual(measure.data_balance_pct(0.48, 0.60), 20.0)
        self.assertAlmostEqual(measure.data_balance_pct(0.30, 0.15), 50.0)

    def test_either_order(self):
        self.assertAlmostEqual(measure.data_balance_pct(0.60, 0.48), measure.data_balance_pct(0.48, 0.60))

    def test_a_wrong_read_counts_in_full(self):
        self.assertAlmostEqual(measure.data_balance_pct(0.2, -0.2), 200.0)

    def test_bad_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.data_balance_pct(0.0, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.data_balance_pct(float("nan"), 0.1)


class LineLevel(unittest.TestCase):
    def setUp(self):
        self.time = grid(100)
        self.vs = pwl(self.time, [(0, 0.5), (100, 0.7)])

    def line(self, offsets):
        offset = pwl(self.time, offsets)
        return [level + shift for level, shift in zip(self.vs, offset)]

    def test_constant_offset_either_sign(self):
        for shift in (0.01, -0.01):
            line = self.line([(0, shift)])
            self.assertAlmostEqual(measure.line_level(self.time, line, self.vs, 20 * NS, 80 * NS), 0.01, places=9)
            self.assertAlmostEqual(measure.line_level(self.time, line, self.vs, 20 * NS, 80 * NS, "worst"), 0.01,
                                   places=9)

    def test_offset_through_zero(self):
        # -20 mV to +20 mV across the window: mean 10 mV, worst 20 mV
        line = self.line([(0, -0.02), (20, -0.02), (80, 0.02), (100, 0.02)])
        self.assertAlmostEqual(measure.line_level(self.time, line, self.vs, 20 * NS, 80 * NS), 0.01, places=9)
        self.assertAlmostEqual(measure.line_level(self.time, line, self.vs, 20 * NS, 80 * NS, "worst"), 0.02, places=9)

    def test_sign_change_inside_one_step(self):
        time = [20 * NS, 80 * NS]
        self.assertAlmostEqual(measure.line_level(time, [0.48, 0.72], [0.5, 0.7], 20 * NS, 80 * NS), 0.01, places=12)
        self.assertAlmostEqual(measure.line_level(time, [0.5, 0.73], [0.5, 0.7], 20 * NS, 80 * NS), 0.015, places=12)

    def test_worst_inside_the_window_only(self):
        line = self.line([(0, 0.2), (10, 0.2), (11, 0.005), (50, 0.005), (55, -0.03), (60, 0.005)])
        self.assertAlmostEqual(measure.line_level(self.time, line, self.vs, 20 * NS, 80 * NS, "worst"), 0.03, places=9)

    def test_bad_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.line_level(self.time, self.vs, self.vs, 20 * NS, 80 * NS, "median")
        with self.assertRaises(measure.MeasureError):
            measure.line_level(self.time, self.vs[:-1], self.vs, 20 * NS, 80 * NS)
        with self.assertRaises(measure.MeasureError):
            measure.line_level(self.time, self.vs, self.vs, 20 * NS, 120 * NS)


class ChargeShare(unittest.TestCase):
    def setUp(self):
        self.time = grid(100)
        self.cell = pwl(self.time, [(0, 0), (30, 0), (30.1, 10e-6), (40, 10e-6), (40.1, 0)])

    def test_share_of_the_cell_charge(self):
        node = [current / 4 for current in self.cell]
        self.assertAlmostEqual(measure.charge_share(self.time, node, self.cell, 20 * NS, 60 * NS), 0.25, places=9)

    def test_window(self):
        # node current after the window must not count
        late = pwl(self.time, [(0, 0), (70, 0), (70.1, 50e-6), (80, 50e-6), (80.1, 0)])
        node = [current / 4 + extra for current, extra in zip(self.cell, late)]
        self.assertAlmostEqual(measure.charge_share(self.time, node, self.cell, 20 * NS, 60 * NS), 0.25, places=9)

    def test_no_cell_charge_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.charge_share(self.time, self.cell, [0.0] * len(self.time), 20 * NS, 60 * NS)


if __name__ == "__main__":
    unittest.main()
