#!/usr/bin/env python3
"""Trim search and macro benches of citram4, run as signoff command benches."""
import argparse
import fcntl
import hashlib
import json
import os
import time
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 40.0
PIN_DELAY_NS = 0.3          # sequencer flop and kit buffer, from the cosim demo
EDGE_NS = 0.1
DESIGN_BL_CODE = 3
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

# PHASE TABLE
# Clock edges in ns from the start of an access, as the sequencer registers them.
READ_PHASES = {"wl_rw_en": (0, 10), "ref_en": (0, 5), "sense_en": (0, 15), "sae": (10, 15),
               "ref_preset": (20, 25)}
WRITE_PHASES = {"write_en": (0, 30), "wl_rw_en": (5, 15), "wl_w_en": (20, 30)}
CONTROLS = ["wl_rw_en", "wl_w_en", "ref_en", "sense_en", "sae", "write_en", "ref_preset", "din"]

# Trim program: both values written over both values, a second read of a 0 for
# read disturb, and half-selected rows 1 (holding 0) and 2 (holding 1).
TRIM_PROGRAM = [("W", 1), ("R", 1), ("W", 1), ("R", 1), ("W", 0), ("R", 0), ("R", 0), ("W", 0), ("R", 0)]
HALF_SELECTED = {1: 0, 2: 1}


class BenchError(RuntimeError):
    pass


def parse_figures(text):
    """Figures printed as 'name = number'; a garbled value is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"unparsed figure line: {line.strip()}") from error
    return figures


def pick_code(passes):
    """Centre of the first run of passing codes, the lower middle when the run is even.

    The trim search steps the code up from 0 and stops at the first failing code above
    a pass, as a production trim does: reads fail below the window and disturbs above
    it. So passes holds codes 0 to N in order, all 8 when no code passed."""
    codes = sorted(passes)
    if not codes or codes != list(range(len(codes))) or len(codes) > 8:
        raise BenchError(f"trim search must report codes 0 to N in order, got {codes}")
    window = []
    for code in codes:
        if passes[code]:
            window.append(code)
        elif window:
            break
    if not window:
        if len(codes) != 8:
            raise BenchError(f"trim search stopped at code {codes[-1]} before any code passed")
        raise BenchError("no V_WL code passes")
    if len(codes) < 8 and codes[-1] != window[-1] + 1:
        raise BenchError(f"trim search stopped at code {codes[-1]}, not at the first failure above the window")
    return window[(len(window) - 1) // 2], window


def fallback_code(failures):
    """Code with the fewest trim failures, the one nearer the ladder's middle on a tie."""
    return min(range(8), key=lambda code: (failures[code], abs(code - 3.5), code))


def access_waves(program, start_ns):
    """Piecewise-linear control waves for a list of ('W', bit) and ('R', bit) accesses."""
    levels = {name: [] for name in CONTROLS}
    for index, (kind, bit) in enumerate(program):
        base = start_ns + index * PERIOD_NS + PIN_DELAY_NS
        phases = WRITE_PHASES if kind == "W" else READ_PHASES
        for name, (rise, fall) in phases.items():
            levels[name].append((base + rise, base + fall))
        if kind == "W":
            levels["din"].append((base, base + PERIOD_NS) if bit else None)
    waves = {}
    for name, pulses in levels.items():
        points = ["0 0"]
        for pulse in pulses:
            if pulse is None:
                continue
            rise, fall = pulse
            points += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {{vdd}}",
                       f"{fall:.3f}n {{vdd}}", f"{fall + EDGE_NS:.3f}n 0"]
        waves[name] = points
    return waves


def read_strobes(program, start_ns):
    """Times at which a read's dout is sampled, with the expected bit."""
    return [(start_ns + index * PERIOD_NS + 30.0, bit)
            for index, (kind, bit) in enumerate(program) if kind == "R"]


# Reference re-preset (design review L2): the reference cell starts flipped and no
# preset precedes the program. The first read may fail; its own ref_preset phase
# must restore the reference, so the second read is judged.
REPRESET_PROGRAM = [("W", 1), ("R", None), ("R", 1), ("W", 0), ("R", 0)]


def code_params(code, prefix):
    return " ".join(f"{prefix}{bit}={(code >> bit) & 1}" for bit in range(3))


def trim_program(vdd, program=TRIM_PROGRAM, preset_ns=5.0, codes=range(8), flipped_reference=False):
    """trim_program.sp of benches/trim.sp: control waves, stop time, read strobes, codes and starting data."""
    start = (preset_ns or 0.0) + 10.0
    waves = access_waves(program, start)
    if preset_ns is not None:
        # ref_preset once before the first access, as the sequencer does after reset
        waves["ref_preset"] = ["0 0", f"{preset_ns:.3f}n 0", f"{preset_ns + EDGE_NS:.3f}n {{vdd}}",
                               f"{preset_ns + 5:.3f}n {{vdd}}", f"{preset_ns + 5 + EDGE_NS:.3f}n 0"] + \
            waves["ref_preset"][1:]
    strobes = read_strobes(program, start)
    if len(strobes) < 2:
        raise BenchError("a trim program needs at least two reads, because ngspice makes a one-value vector a scalar")
    lines = ["* typed out by scripts/citram4_bench.py for benches/trim.sp"]
    lines += [f"v{name} {name}_src 0 pwl({' '.join(points)})" for name, points in waves.items()]
    lines.append(f".csparam tstop={start + len(program) * PERIOD_NS:.1f}n")
    # a strobe whose bit is -1 is read but not judged
    lines += [".control",
              f"compose strobe_ns values {' '.join(f'{time_ns:.1f}' for time_ns, _ in strobes)}",
              f"compose strobe_bit values {' '.join(str(-1 if bit is None else bit) for _, bit in strobes)}",
              f"set codes = ( {' '.join(str(code) for code in codes)} )",
              ".endc",
              ".ic v(xslice.xcell0.dn)=0"]
    for row, bit in HALF_SELECTED.items():
        lines.append(f".ic v(xslice.xcell{row}.dn)={bit * vdd:g} v(xslice.xcell{row}.dnb)={(1 - bit) * vdd:g}")
    for row in range(1 + max(HALF_SELECTED), 16):
        # the rest of the column alternates, as the checkerboard leaves it
        level = vdd * (row % 2)
        lines.append(f".ic v(xslice.xcell{row}.dn)={level:g} v(xslice.xcell{row}.dnb)={vdd - level:g}")
    for column in range(1, 16):
        # the other columns of the row hold the checkerboard, as in the march: only half of
        # them load the word line, so it rises faster and overshoots more than under 0s
        level = vdd * (column % 2)
        lines.append(f".ic v(xload.xcell{column}.dn)={level:g} v(xload.xcell{column}.dnb)={vdd - level:g}")
    if flipped_reference:
        # a reference cell knocked over, as a trim sweep above the disturb limit can do
        lines.append(f".ic v(xslice.xref.rn)=0 v(xslice.xref.rnb)={vdd:g}")
    return "\n".join(lines) + "\n"


def run_bench_deck(deck, header, netlist, workdir, name=None, macro=False):
    """Runs benches/DECK.sp in workdir with the header, cells and folder that its includes name."""
    variables = {"SIGNOFF_HEADER": str(Path(header).resolve()), "SIGNOFF_NETLIST": str(Path(netlist).resolve()),
                 "SIGNOFF_DIR": str(Path(workdir).resolve())}
    return run_deck(ROOT / "benches" / f"{deck}.sp", workdir, name or deck, macro=macro, variables=variables)


def run_trim_deck(header, netlist, vdd, workdir, **program):
    """Runs benches/trim.sp in workdir and returns its failure counts by code."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "trim_program.sp").write_text(trim_program(vdd, **program))
    figures = parse_figures(run_bench_deck("trim", header, netlist, workdir))
    return {int(key[len("trim_failures_code"):]): value for key, value in figures.items()
            if key.startswith("trim_failures_code")}

# MACRO BENCHES
# Each whole-macro bench is a plain deck in benches/, run in its run folder beside
# the files of one run: program.sp, the sequencer's d_cosim library (Verilated with
# its request table) and the clock and reset vectors.
CLOCK_NS = 5.0
RESET_NS = 12.0
DOUT_SETTLE_NS = 4.0        # strobe to dout sample in the march
LEAKAGE_WINDOW_NS = (300.0, 400.0)
MACRO_DECKS = ("march", "access", "power", "leakage")
CHECKER = [0xAAAA if row % 2 == 0 else 0x5555 for row in range(16)]


def march_reads():
    """Expected words of the march's reads, in order: rows 0 to 15, then their inverse."""
    return CHECKER + [word ^ 0xFFFF for word in CHECKER]


def access_reads(count):
    """Expected words of the access bench: row 15 and row 14 read in turn."""
    return [0xAAAA if index % 2 == 0 else 0x5555 for index in range(count)]


def macro_program(deck):
    """Program mode, access count and stop time in ns of a whole-macro deck."""
    if deck not in MACRO_DECKS:
        raise BenchError(f"no whole-macro deck {deck}")
    if deck == "leakage":
        return 1, 0, LEAKAGE_WINDOW_NS[1]
    if deck == "march":
        return 0, 64, program_stop_ns(64)
    return 1, READ_PROGRAM_ACCESSES, program_stop_ns(READ_PROGRAM_ACCESSES)


def program_params(code, accesses, stop_ns, library):
    """Text of program.sp, the parameters of one macro run."""
    return "\n".join([
        "* written by citram4_bench.py for one macro run",
        f".param {code_params(code, 'tw')} {code_params(DESIGN_BL_CODE, 'tb')}",
        f'.param program="{library}" accesses={accesses}',
        f".param tstop={stop_ns:.1f}n",
    ]) + "\n"


def run_macro_deck(deck, workdir, name, header, netlist, code, stop_ns=None):
    """Builds the program of one whole-macro deck, runs the deck in workdir and returns its waveforms."""
    mode, accesses, full_ns = macro_program(deck)
    stop_ns = full_ns if stop_ns is None else stop_ns
    workdir = Path(workdir).resolve()
    prepare_program(workdir, mode, accesses, stop_ns)
    (workdir / "program.sp").write_text(program_params(code, accesses, stop_ns, workdir / COSIM_LIBRARY))
    data = workdir / f"{deck}.data"
    data.unlink(missing_ok=True)
    run_bench_deck(deck, header, netlist, workdir, name, macro=True)
    waves = measure.read_waves(data)
    waves.require_until(stop_ns * 1e-9)
    return waves


# FIGURES OF THE MACRO DECKS
def march_figures(waves, vdd):
    half = vdd / 2
    douts = [waves[f"dout{bit}"] for bit in range(16)]
    errors = measure.error_count(waves.time, waves["dout_valid"], douts, march_reads(), half, DOUT_SETTLE_NS * 1e-9)
    # largest rise of the far end of any WL_W over the first block of reads (design review B5)
    strobes = measure.crossings(waves.time, waves["dout_valid"], half, "rise")
    far_ends = [waves[f"xmacro.wlw{row}_15"] for row in range(16)]
    drop = measure.largest_rise(waves.time, far_ends, strobes[0], strobes[15])
    return {"errors": errors, "wlw_far_max_mv": 1000 * drop}


def access_figures(waves, vdd):
    douts = [waves[f"dout{bit}"] for bit in range(16)]
    edges = [edge * 1e-9 for edge in clock_rises(waves.time[-1] * 1e9)]
    delay = measure.access_time(waves.time, waves["pin_sense_en"], douts, access_reads(READ_PROGRAM_ACCESSES - 2),
                                vdd / 2, edges, PERIOD_NS * 1e-9)
    return {"read_ns": delay * 1e9}


# The decoder, drivers, timing and VSAs all run on VDD in every read, so a macro
# VDD pin that carries less than this over the reads is not feeding them: the
# periphery then hangs on some other net of the deck, and its current goes unmetered.
MACRO_VDD_FLOOR_UA = 1.0


def power_figures(waves, vdd):
    """Reads 3 to 6, whole cycles from the start of one read to that of another."""
    starts = measure.crossings(waves.time, waves["pin_sense_en"], vdd / 2, "rise")
    if len(starts) != READ_PROGRAM_ACCESSES - 2:
        raise BenchError(f"the power run holds {len(starts)} reads, not {READ_PROGRAM_ACCESSES - 2}")
    start, stop = starts[2], starts[5]
    vdd_ua = -measure.integral(waves.time, waves["vvddm#branch"], start, stop) / (stop - start) * 1e6
    if vdd_ua < MACRO_VDD_FLOOR_UA:
        raise BenchError(f"the macro's VDD pin carries {vdd_ua:.4g} uA over the reads, "
                         f"under {MACRO_VDD_FLOOR_UA} uA: its periphery is fed from another net")
    vdda_ua = measure.supply_current(waves.time, waves["vvdda#branch"], start, stop) * 1e6
    power = measure.read_power(waves.time, [waves["vvddm#branch"], waves["vvdda#branch"]], vdd, start, stop)
    return {"read_uw": power * 1e6, "vdd_ua": vdd_ua, "vdda_ua": vdda_ua}


def leakage_figures(waves, _vdd):
    start, stop = (edge * 1e-9 for edge in LEAKAGE_WINDOW_NS)
    return {"array_ua": measure.supply_current(waves.time, waves["vvdda#branch"], start, stop) * 1e6}


DECK_FIGURES = {"march": march_figures, "access": access_figures, "power": power_figures, "leakage": leakage_figures}


COSIM_LIBRARY = "program.so"
COSIM_PORT = re.compile(r"VL_(INOUT|IN|OUT)(\d*)\(&(\w+),(\d+),(\d+)\)")


def cosim_shim():
    """ngspice's Verilator shim sources, beside its installed scripts."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise BenchError("ngspice is not on PATH")
    shim = Path(binary).resolve().parent.parent / "share/ngspice/scripts/src"
    if not (shim / "verilator_shim.cpp").is_file():
        raise BenchError(f"no Verilator shim for d_cosim in {shim}")
    return shim


def port_headers(class_header):
    """inputs.h, outputs.h and inouts.h of the shim, from the ports of the Verilated class."""
    headers = {"IN": [], "OUT": [], "INOUT": []}
    for kind, size, name, msb, lsb in COSIM_PORT.findall(class_header):
        headers[kind].append(f"VL_DATA({size},{name},{msb},{lsb})")
    if not headers["IN"] or not headers["OUT"]:
        raise BenchError("the Verilated program has no input or no output vector")
    files = {"IN": "inputs.h", "OUT": "outputs.h", "INOUT": "inouts.h"}
    return {files[kind]: "/* typed out by citram4_bench.py from Vlng.h */\n" + "".join(line + "\n" for line in lines)
            for kind, lines in headers.items()}


def compile_program(workdir, mode, accesses):
    """The march program and the sequencer, Verilated into a d_cosim library (program.so).

    Verilator's shim evaluates the logic at each input event and keeps no time of its
    own, so the digital clock of clock.txt can drive it; Icarus's shim stops on the
    time reversal that a rejected analog step makes after a digital clock event."""
    workdir = Path(workdir).resolve()
    objects = workdir / "march_obj"
    shutil.rmtree(objects, ignore_errors=True)
    sources = [str(ROOT / "benches/rtl/citram4_march_cosim.sv"), str(ROOT / "rtl/citram4_seq_cosim.sv"),
               str(ROOT / "rtl/citram4_seq.sv")]
    top = ["--top-module", "citram4_march_cosim", f"-GMODE={mode}", f"-GACCESSES={accesses}"]
    common = ["verilator", "--Mdir", str(objects), "--prefix", "Vlng", "--CFLAGS", "-fpic", "--cc"]
    # first pass: the class header, whose ports the shim's headers list
    result = subprocess.run(common + top + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"verilator failed: {result.stderr.strip()}")
    for name, text in port_headers((objects / "Vlng.h").read_text()).items():
        (objects / name).write_text(text)
    shim = cosim_shim()
    build = common + ["--CFLAGS", f"-I{shim}", "--build", "-j", "1", "--exe",
                      str(shim / "verilator_main.cpp"), str(shim / "verilator_shim.cpp")] + top + sources
    result = subprocess.run(build, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"verilator build failed: {result.stderr.strip()[-2000:]}")
    link = ["g++", "--shared", str(objects / "verilator_shim.o"), str(objects / "verilated.o"),
            str(objects / "verilated_threads.o"), str(objects / "Vlng__ALL.a"), "-pthread", "-lpthread",
            "-o", str(workdir / COSIM_LIBRARY)]
    result = subprocess.run(link, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"linking the d_cosim library failed: {result.stderr.strip()}")


def clock_vectors(stop_ns):
    """d_source vectors of clk and rst_n: rising edges at 2.5 ns + 5 ns k; reset released
    on the falling edge before RESET_NS, so no rising edge meets the release."""
    release = CLOCK_NS * int(RESET_NS // CLOCK_NS)
    lines = ["* typed out by citram4_bench.py: time, clk, rst_n", "0 0s 0s"]
    for rise in clock_rises(stop_ns):
        for time_ns, clk in ((rise, 1), (rise + CLOCK_NS / 2, 0)):
            lines.append(f"{time_ns * 1e-9:.6e} {clk}s {1 if time_ns >= release else 0}s")
    return "\n".join(lines) + "\n"


def clock_rises(stop_ns):
    """Rising edges of clk in ns up to the stop time."""
    return [CLOCK_NS / 2 + CLOCK_NS * edge for edge in range(int((stop_ns - CLOCK_NS / 2) // CLOCK_NS) + 1)]


def prepare_program(workdir, mode, accesses, stop_ns):
    Path(workdir).mkdir(parents=True, exist_ok=True)
    compile_program(workdir, mode, accesses)
    (Path(workdir) / "clock.txt").write_text(clock_vectors(stop_ns))


def program_stop_ns(accesses):
    # reset, the ready synchroniser and the preset take well under 100 ns
    return 100.0 + accesses * PERIOD_NS + 20.0


def run_march(header, netlist, vdd, workdir, code, name):
    waves = run_macro_deck("march", workdir, name, header, netlist, code)
    return march_figures(waves, vdd)


# SENSE BENCH
# Two copies of one row: copy 0 reads a 0 over a column of 0s, copy 1 reads a 1
# over a column of 1s (the harder backgrounds). Each copy has its own row drivers
# and REFSET driver, and the other 15 columns' cells of the row and their
# reference cells on the same word lines, REF and REFSET, with the wire between.


def sense_program(vdd, code):
    """sense_program.sp of benches/sense.sp: the V_WL code and the starting data of both copies."""
    lines = ["* typed out by scripts/citram4_bench.py for benches/sense.sp", f".param {code_params(code, 'tw')}"]
    for copy, level in ((0, 0.0), (1, vdd)):
        for row in range(16):
            lines.append(f".ic v(xslice{copy}.xcell{row}.dn)={level:g} v(xslice{copy}.xcell{row}.dnb)={vdd - level:g}")
        for column in range(1, 16):
            lines.append(f".ic v(xload{copy}.xcell{column}.dn)={level:g} v(xload{copy}.xcell{column}.dnb)={vdd - level:g}")
    return "\n".join(lines) + "\n"


def run_sense_deck(header, netlist, vdd, workdir, code):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "sense_program.sp").write_text(sense_program(vdd, code))
    return parse_figures(run_bench_deck("sense", header, netlist, workdir))


MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)


def nominal_header(header, workdir):
    """The corner's header with mismatch switched off, for the trim search of a mismatch sample."""
    text, count = MISMATCH_SWITCH.subn(".param MC_MM_SWITCH=0", Path(header).read_text())
    if count != 1:
        raise BenchError(f"the corner header sets MC_MM_SWITCH {count} times, not once")
    target = Path(workdir) / "header_nominal.spice"
    target.write_text(text)
    return str(target)


# One nominal search a corner. Every mismatch sample runs the same trim search with
# mismatch off, so the first sample of a corner to reach it runs it and the others
# wait for its result, kept beside the samples' folders of the same signoff run.
PROCESS_SWITCH_OFF = re.compile(r"^\.param\s+MC_PR_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)


def nominal_trim_key(header_text, netlist_text, vdd):
    """Key of a nominal trim search: the header without its comments, and without its
    seed where process variation is off too, the cells and the supply."""
    seed_matters = not PROCESS_SWITCH_OFF.search(header_text)
    lines = [line for line in header_text.splitlines() if not line.startswith("*")
             and (seed_matters or not line.lower().startswith(".option seed"))]
    digest = hashlib.sha256("\n".join(lines).encode())
    digest.update(netlist_text.encode())
    digest.update(f"{vdd:.6f}".encode())
    return digest.hexdigest()[:16]


def shared_trim_search(header, netlist, vdd, workdir, search=None):
    """trim_search on the nominal header, run once for all runs that share its key."""
    search = search or trim_search
    folder = Path(workdir).resolve().parent / "nominal-trim"
    folder.mkdir(parents=True, exist_ok=True)
    key = nominal_trim_key(Path(header).read_text(), Path(netlist).read_text(), vdd)
    result = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            kept = json.loads(result.read_text())
            return kept["code"], kept["window"], {int(code): count for code, count in kept["failures"].items()}
        code, window, failures = search(header, netlist, vdd, workdir)
        result.write_text(json.dumps({"code": code, "window": list(window), "failures": failures}))
        return code, window, failures


def command_sense(_args):
    header, netlist, vdd, workdir = environment()
    code, window, _ = shared_trim_search(nominal_header(header, workdir), netlist, vdd, workdir)
    figures = run_sense_deck(header, netlist, vdd, workdir, code)
    for key in ("diff0_mv", "diff1_mv", "line_drop_mv", "line_split_mv", "line_level_mv", "ref_lag_mv",
                "read_errors"):
        if key not in figures:
            raise BenchError(f"sense printed no {key}")
    print(f"trim_code = {code}")
    print(f"diff_mv = {measure.worse_differential(figures['diff0_mv'], figures['diff1_mv']):.2f}")
    print(f"balance_pct = {measure.data_balance_pct(figures['diff0_mv'], figures['diff1_mv']):.2f}")
    print(f"diff0_mv = {figures['diff0_mv']:.2f}")
    print(f"diff1_mv = {figures['diff1_mv']:.2f}")
    # the charge share is missing where the read cell flipped; the rows that judge it then get no value
    for key in ("line_drop_mv", "line_split_mv", "line_level_mv", "charge_share_pct", "ref_lag_mv"):
        if key in figures:
            print(f"{key} = {figures[key]:.2f}")
    print(f"read_errors = {figures['read_errors']:.0f}")


# ACCESS, POWER AND LEAKAGE
# The read program writes row 15 and row 14 with opposite words, then reads them
# in turn, so every dout bit changes on every read.
READ_PROGRAM_ACCESSES = 8


def read_program_figure(args, name, digits):
    """Runs the read program at the code of its own trim search and prints the code and one figure."""
    header, netlist, vdd, workdir = environment()
    code, _, _ = trim_search(header, netlist, vdd, workdir)
    waves = run_macro_deck(args.bench, workdir, args.bench, header, netlist, code)
    figures = DECK_FIGURES[args.bench](waves, vdd)
    print(f"trim_code = {code}")
    print(f"{name} = {figures[name]:.{digits}f}")


def command_access(args):
    read_program_figure(args, "read_ns", 3)


def command_power(args):
    header, netlist, vdd, workdir = environment()
    code, _, _ = trim_search(header, netlist, vdd, workdir)
    waves = run_macro_deck(args.bench, workdir, args.bench, header, netlist, code)
    figures = power_figures(waves, vdd)
    print(f"trim_code = {code}")
    print(f"read_uw = {figures['read_uw']:.2f}")
    print(f"vdd_ua = {figures['vdd_ua']:.2f}")
    print(f"vdda_ua = {figures['vdda_ua']:.2f}")


def command_leakage(args):
    # no request, so every line driver is deselected: word lines grounded, divider off
    header, netlist, vdd, workdir = environment()
    waves = run_macro_deck("leakage", workdir, args.bench, header, netlist, DESIGN_BL_CODE)
    print(f"array_ua = {leakage_figures(waves, vdd)['array_ua']:.4f}")


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# A whole-macro deck holds about 2.7 GB in ngspice (3,066 kit devices), so
# more of them at once than the memory allows are killed by the kernel. A macro
# run first takes one of a fixed number of slots, set by the machine's memory.
# The lock files live in the checkout's build folder, which every run of it shares.
MACRO_GB = 2.9
SLOT_FOLDER = ROOT / "build" / "macro-slots"


def macro_slots():
    total_gb = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") / 2 ** 30
    return max(1, int(0.9 * total_gb // MACRO_GB))


def take_slot():
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    while True:
        for slot in range(macro_slots()):
            handle = open(SLOT_FOLDER / f"slot{slot}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(5)


def run_deck(deck, workdir, name, macro=False, variables=None):
    """Runs a deck in batch mode with workdir as its folder, variables added to the environment."""
    if macro:
        slot = take_slot()
        try:
            return run_deck(deck, workdir, name, variables=variables)
        finally:
            slot.close()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=workdir, capture_output=True,
                            text=True, env={**os.environ, **(variables or {})})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr + f"ngspice cpu time: {cpu_s:.1f} s\n")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {workdir / name}.log")
    # d_cosim only reports a library it cannot load, and the run goes on without the sequencer
    fatal = [line for line in (result.stdout + result.stderr).splitlines()
             if re.search(r"\b(fatal|Error)\b|failed to load", line) and "warning" not in line.lower()]
    if fatal:
        raise BenchError(f"ngspice reported an error on {name}: {fatal[0]}")
    return result.stdout


def trim_search(header, netlist, vdd, workdir):
    failures = run_trim_deck(header, netlist, vdd, workdir)
    if not failures:
        raise BenchError("trim search printed no trim_failures_code0")
    passes = {code: count == 0 for code, count in failures.items()}
    if len(failures) == 8 and not any(passes.values()):
        # no production code: the benches still run, at the code with the fewest
        # failures (nearest the ladder's middle on a tie), and report a window of 0
        code, window = fallback_code(failures), []
    else:
        code, window = pick_code(passes)
    return code, window, failures


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run through signoff") from error


def command_trim(_args):
    header, netlist, vdd, workdir = environment()
    code, window, _ = trim_search(header, netlist, vdd, workdir)
    print(f"trim_code = {code}")
    print(f"trim_window_codes = {len(window)}")


def command_march(args):
    header, netlist, vdd, workdir = environment()
    code, window, _ = trim_search(header, netlist, vdd, workdir)
    if args.bench == "adjacent":
        code = code + 1 if code + 1 in window or code == 0 else code - 1
    figures = run_march(header, netlist, vdd, workdir, code, args.bench)
    print(f"trim_code = {code}")
    print(f"trim_window_codes = {len(window)}")
    print(f"errors = {figures['errors']:.0f}")
    print(f"wlw_far_max_mv = {figures['wlw_far_max_mv']:.2f}")


COMMANDS = {"trim": command_trim, "march": command_march, "adjacent": command_march, "sense": command_sense,
            "access": command_access, "power": command_power, "leakage": command_leakage}


CORNERS = {"tt": (1.8, 25), "ss": (1.62, -40), "sf": (1.62, -40), "ff": (1.98, 85), "fs": (1.98, 85)}


def plain_setup(corner, workdir):
    """Header and cell netlist for a run outside signoff, from the kit and build/xschem."""
    vdd, temp = CORNERS[corner]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    header = workdir / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice "
                      f"{corner}\n.temp {temp}\n.param vdd={vdd}\n")
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not cells:
        raise BenchError("no netlists in build/xschem; run make first")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in cells))
    return str(header), str(netlist), vdd


def command_represet(args):
    workdir = ROOT / "build" / "represet" / args.corner
    header, netlist, vdd = plain_setup(args.corner, workdir)
    failures = run_trim_deck(header, netlist, vdd, workdir, program=REPRESET_PROGRAM, preset_ns=None,
                             codes=[args.code], flipped_reference=True)
    if args.code not in failures:
        raise BenchError(f"represet printed no trim_failures_code{args.code}")
    print(f"represet_failures = {failures[args.code]:.0f}")


COMMANDS["represet"] = command_represet


def command_stretch(args):
    """A whole-macro deck in plain ngspice, to its own stop time or a shorter one."""
    workdir = ROOT / "build" / "plain" / args.deck / args.corner
    header, netlist, vdd = plain_setup(args.corner, workdir)
    waves = run_macro_deck(args.deck, workdir, args.deck, header, netlist, args.code, args.stop_ns)
    print(f"end_ns = {waves.time[-1] * 1e9:.3f}")
    print(f"points = {len(waves.time)}")
    if args.stop_ns is None:
        for name, value in DECK_FIGURES[args.deck](waves, vdd).items():
            print(f"{name} = {value:.4f}")


COMMANDS["stretch"] = command_stretch


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS), help="plain runs only")
    parser.add_argument("--code", type=int, default=1, help="V_WL code of a plain run")
    parser.add_argument("--deck", default="march", choices=MACRO_DECKS, help="whole-macro deck of a stretch")
    parser.add_argument("--stop-ns", type=float, help="stop time of a stretch, the deck's own when left out")
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.bench](args)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
