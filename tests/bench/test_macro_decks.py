import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import citram4_bench as bench  # noqa: E402
import measure  # noqa: E402

NS = 1e-9
DOUTS = [f"dout{bit}" for bit in range(16)]
# vectors that the figures of each deck read
VECTORS = {
    "march": ["dout_valid"] + DOUTS + [f"xmacro.wlw{row}_15" for row in range(16)],
    "access": ["pin_sense_en"] + DOUTS,
    "power": ["pin_sense_en", "vvddm#branch", "vvdda#branch"],
    "leakage": ["vvdda#branch"],
}


def deck_text(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def joined_lines(text):
    """Deck lines with their continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def command(text, name):
    found = [line.split()[1:] for line in joined_lines(text) if line.split()[0] == name]
    return [word for words in found for word in words]


class Decks(unittest.TestCase):
    def test_title_and_includes(self):
        for name in bench.MACRO_DECKS:
            with self.subTest(name):
                text = deck_text(name)
                self.assertTrue(text.startswith("citram4 "))
                includes = command(text, ".include")
                self.assertEqual(includes[:2], ["$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"])
                self.assertIn("$SIGNOFF_DIR/program.sp", includes)
                for part in ("slice", "rowdec", "citram4"):
                    self.assertIn(f"../spice/{part}.sp", includes)
                self.assertNotIn("/opt/pdk", text)

    def test_one_harness(self):
        """Every deck drives the macro the same way; only its title and saved vectors differ."""
        def harness(name):
            text = deck_text(name)
            return text[text.index("* MODELS, CELLS"):text.index(".control")]
        for name in bench.MACRO_DECKS:
            with self.subTest(name):
                self.assertEqual(harness(name), harness("march"))

    def test_macro_ports(self):
        subcircuit = next(line for line in joined_lines((ROOT / "spice/citram4.sp").read_text())
                          if line.lower().startswith(".subckt citram4 "))
        instance = next(line for line in joined_lines(deck_text("march")) if line.startswith("xmacro "))
        self.assertEqual(len(instance.split()) - 2, len(subcircuit.split()) - 2)
        self.assertEqual(instance.split()[-1], "citram4")

    def test_every_macro_input_buffered(self):
        lines = joined_lines(deck_text("march"))
        instance = next(line for line in lines if line.startswith("xmacro ")).split()[1:-1]
        driven = {line.split()[6] for line in lines if line.endswith("sky130_fd_sc_hd__buf_2")}
        inputs = [pin for pin in instance if pin.startswith("pin_")]
        self.assertEqual(len(inputs), 4 + 16 + 7 + 6)
        self.assertFalse(set(inputs) - driven)
        for bit in range(16):
            self.assertIn(f"cdout{bit} DOUT{bit} VSS 20f", lines)

    def test_written_vectors(self):
        for name in bench.MACRO_DECKS:
            with self.subTest(name):
                text = deck_text(name)
                written = command(text, "wrdata")
                self.assertEqual(written[0], f"{name}.data")
                self.assertEqual(written[1:], VECTORS[name])
                self.assertEqual(command(text, "save"), VECTORS[name])

    def test_parameters_defined(self):
        params = bench.program_params(5, 64, 2680.0, "/run/program.so")
        defined = set(re.findall(r"(\w+)=", params)) | {"vdd"}
        for name in bench.MACRO_DECKS:
            with self.subTest(name):
                used = set()
                for expression in re.findall(r"\{([^}]*)\}", deck_text(name)):
                    used |= set(re.findall(r"[a-z_]\w*", expression))
                self.assertFalse(used - defined)


class ProgramParams(unittest.TestCase):
    def test_codes_library_and_stop(self):
        text = bench.program_params(5, 8, 440.0, "/run/program.so")
        self.assertIn(".param tw0=1 tw1=0 tw2=1 tb0=1 tb1=1 tb2=0\n", text)
        self.assertIn('.param program="/run/program.so" accesses=8\n', text)
        self.assertIn(".param tstop=440.0n\n", text)
        self.assertTrue(text.startswith("* written by citram4_bench.py"))

    def test_programs(self):
        self.assertEqual(bench.macro_program("march"), (0, 64, 2680.0))
        self.assertEqual(bench.macro_program("access"), (1, 8, 440.0))
        self.assertEqual(bench.macro_program("power"), (1, 8, 440.0))
        self.assertEqual(bench.macro_program("leakage"), (1, 0, 400.0))
        with self.assertRaises(bench.BenchError):
            bench.macro_program("sense")


class ClockRises(unittest.TestCase):
    def test_rises_of_the_clock_vectors(self):
        rows = [line.split() for line in bench.clock_vectors(100.0).splitlines()[2:]]
        rises = [round(float(row[0]) * 1e9, 3) for row in rows if row[1] == "1s"]
        self.assertEqual(rises, bench.clock_rises(100.0))
        self.assertEqual(rises[:2], [2.5, 7.5])


class SlotFolder(unittest.TestCase):
    def test_in_the_build_folder(self):
        self.assertEqual(bench.SLOT_FOLDER, ROOT / "build" / "macro-slots")


# FIGURES FROM SYNTHETIC WAVES
def grid(stop_ns, step_ns=0.1):
    return [index * step_ns * NS for index in range(round(stop_ns / step_ns) + 1)]


def square(time, edges_ns, width_ns, high=1.8):
    values = []
    for moment in time:
        moment_ns = moment / NS
        values.append(high if any(edge < moment_ns <= edge + width_ns for edge in edges_ns) else 0.0)
    return values


def word_waves(time, changes_ns, words, delay_ns=3.0):
    """dout bits taking each word delay_ns after its change time."""
    douts = []
    for bit in range(16):
        values = []
        for moment in time:
            level = 0.0
            for change, word in zip(changes_ns, words):
                if moment / NS > change + delay_ns:
                    level = 1.8 if (word >> bit) & 1 else 0.0
            values.append(level)
        douts.append(values)
    return douts


class MarchFigures(unittest.TestCase):
    def waves(self, flipped=0):
        time = grid(1400, step_ns=0.5)
        strobes = [40 * index + 30 for index in range(32)]
        words = bench.march_reads()
        words[0] ^= flipped
        vectors = {"dout_valid": square(time, strobes, 5)}
        vectors.update(zip(DOUTS, word_waves(time, [strobe - 10 for strobe in strobes], words)))
        for row in range(16):
            # row 7 rises most inside the block of reads (30 ns to 630 ns), row 2 more but after it
            peak = {7: 0.11, 2: 0.3}.get(row, 0.02)
            at = 1000 if row == 2 else 300
            vectors[f"xmacro.wlw{row}_15"] = [peak if abs(moment / NS - at) < 1 else 0.0 for moment in time]
        return measure.Waves(time, vectors)

    def test_figures(self):
        figures = bench.march_figures(self.waves(), 1.8)
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["wlw_far_max_mv"], 110.0)

    def test_errors(self):
        self.assertEqual(bench.march_figures(self.waves(flipped=0x0101), 1.8)["errors"], 2)


class ReadProgramFigures(unittest.TestCase):
    def waves(self):
        time = grid(440)
        edges = [77.5 + 40 * read for read in range(6)]
        sense_en = square(time, [edge + 0.3 for edge in edges], 15)
        words = bench.access_reads(6)
        vectors = {"pin_sense_en": sense_en}
        vectors.update(zip(DOUTS, word_waves(time, edges, words, delay_ns=6.0)))
        # 1 mA in read 1 and 2 uA on VDD and 3 uA on VDDA from read 3 on
        vectors["vvddm#branch"] = [-1e-3 if moment / NS < edges[2] else -2e-6 for moment in time]
        vectors["vvdda#branch"] = [-3e-6] * len(time)
        return measure.Waves(time, vectors)

    def test_access(self):
        # the dout bits change between samples 6.0 ns and 6.1 ns after the clock edge
        self.assertAlmostEqual(bench.access_figures(self.waves(), 1.8)["read_ns"], 6.05, delta=0.06)

    def test_power(self):
        figures = bench.power_figures(self.waves(), 2.0)
        self.assertAlmostEqual(figures["read_uw"], 10.0, delta=0.1)
        self.assertAlmostEqual(figures["vdd_ua"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["vdda_ua"], 3.0, delta=0.03)

    def test_power_needs_current_on_the_macro_vdd_pin(self):
        # the macro's periphery joined to another net: its VDD source carries nothing
        waves = self.waves()
        for floating in (0.0, -1e-12, 1e-9):
            waves.vectors["vvddm#branch"] = [floating] * len(waves.time)
            with self.subTest(floating), self.assertRaisesRegex(bench.BenchError, "VDD pin"):
                bench.power_figures(waves, 2.0)

    def test_power_on_vdda_alone_is_not_taken(self):
        waves = self.waves()
        waves.vectors["vvdda#branch"] = [0.0] * len(waves.time)
        with self.assertRaises(measure.MeasureError):
            bench.power_figures(waves, 2.0)

    def test_power_needs_every_read(self):
        waves = self.waves()
        cut = waves.time.index(next(moment for moment in waves.time if moment > 250 * NS))
        short = measure.Waves(waves.time[:cut], {name: wave[:cut] for name, wave in waves.vectors.items()})
        with self.assertRaises(bench.BenchError):
            bench.power_figures(short, 2.0)


class LeakageFigures(unittest.TestCase):
    def test_array_ua(self):
        time = grid(400)
        branch = [-5e-3 if moment / NS < 200 else -0.25e-6 for moment in time]
        figures = bench.leakage_figures(measure.Waves(time, {"vvdda#branch": branch}), 1.8)
        self.assertAlmostEqual(figures["array_ua"], 0.25)


if __name__ == "__main__":
    unittest.main()


class SliceDecks(unittest.TestCase):
    def test_title_includes_and_program(self):
        for name, program in (("trim", "trim_program.sp"), ("sense", "sense_program.sp")):
            with self.subTest(name):
                text = deck_text(name)
                self.assertTrue(text.startswith("citram4 "))
                includes = command(text, ".include")
                self.assertEqual(includes[:1], ["$SIGNOFF_HEADER"])
                self.assertIn("$SIGNOFF_NETLIST", includes)
                self.assertIn(f"$SIGNOFF_DIR/{program}", includes)
                for part in ("slice", "readbias", "rowload"):
                    self.assertIn(f"../spice/{part}.sp", includes)
                self.assertNotIn("/opt/pdk", text)

    def test_every_row_carries_the_other_columns(self):
        self.assertEqual(len([line for line in joined_lines(deck_text("trim")) if line.endswith(" rowload")]), 1)
        self.assertEqual(len([line for line in joined_lines(deck_text("sense")) if line.endswith(" rowload")]), 2)

    def test_sense_program_sets_both_backgrounds(self):
        program = bench.sense_program(1.8, 5)
        self.assertIn(".param tw0=1 tw1=0 tw2=1", program)
        self.assertIn(".ic v(xslice0.xcell7.dn)=0 v(xslice0.xcell7.dnb)=1.8", program)
        self.assertIn(".ic v(xload1.xcell15.dn)=1.8 v(xload1.xcell15.dnb)=0", program)
